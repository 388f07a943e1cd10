# Sequencer layout misses the kit's global density rules

## Cause

The stock flow places and routes the sequencer without a routing, antenna or spacing violation, but the platform's KLayout deck (sg13g2_minimal.lydrc) also holds the global density rules of a whole chip, measured over the block's bounding box. The 29 cells cover 523 um2 of a 110 um die. With the fill cells (sg13g2_fill_1, sg13g2_fill_2) in the core, Activ covers 8.9% of the die, GatPoly 8.3% and Metal1 7.6%, against minimums of 35% (15% for GatPoly). The flow's DRC gave 15 errors without metal fill and 13 with the flow's own fill (USE_FILL = 1), which fills the core only and so clears only TopMetal1 and TopMetal2.

The kit's KLayout filler (libs.tech/klayout/tech/scripts/filler.py) fills only inside the hole of an EdgeSeal, a seal ring that a block does not have. Run by hand on the final GDS inside a temporary EdgeSeal around the die, it left 5 errors: Activ reached 32.7% and Metal1 27.8%, Metal3 to Metal5 29 to 32%.

## Fix

flow/density_fill.py fills the block itself, after `make gds` and before `make drc` in flow/run.sh. It draws Activ:filler crossed by GatPoly:filler bars, then smaller Activ squares, and Metal1 to Metal5 filler squares in three sizes, on the kit's filler datatype 22 and with keep-outs from the filler rules of the kit's full deck. The 20 um ring outside the core takes most of it, because the rows of fill cells leave no room for Activ filler.

The fill alone did not close the row at first. `make drc` remakes 6_final.gds from the DEF every time (the merge step depends on the phony check-klayout), so the filler was overwritten and the deck still found 13 errors. flow/run.sh now runs `make drc` with `-o` on 6_final.gds.

With both, the flow's DRC finds 0 errors and the row sequencer_route is met, with setup and hold slack unchanged (0.0836 and 0.1212 ns). The densities range from 23.4% (GatPoly) to 45.7% (Metal4). The kit's full deck (sg13g2_maximal.lydrc) also finds 0 errors on the filled GDS, its filler rules included.

The filler is in the GDS only. The slack is timed on 6_final.spef, which is extracted before the fill, so the coupling of the metal filler to the routes is not in the figures.

## Run

`signoff sim signoff/hamlet_fold.toml flow --out build/signoff/flow1` at commit 1bd4eb8 (13 errors) and `signoff sim signoff/hamlet_fold.toml flow --out build/signoff/dens3` at commit 7b377d2 (0 errors). The filler trial was run by hand in build/ with `klayout -n sg13g2 -zz -r filler.py` on a copy of 6_final.gds that had an EdgeSeal frame added and removed again, followed by the flow's deck. The attempts are listed in doc/attempts/sequencer-route-density.md.
