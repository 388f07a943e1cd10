# Fill cells

# Place fillers ahead of the detailed router, which then routes round them cleanly
filler_placement $::env(FILL_CELLS)
check_placement -verbose
