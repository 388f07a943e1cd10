# Sequencer bench hid its figure under the testbench's stop line

## Cause

With the planted logic fault applied, the testbench ends on `$fatal` after its counts, and benches/sequencer.tcl echoed the testbench's whole output. signoff read the echoed `FATAL:` line as a failed command and took no figure, so the fault was reported as catching nothing (CI run of commit 43d9f94).

## Fix

The bench keeps the testbench's lines in sequencer_tb.log in the run folder and prints only a summary and its two figures. With the fault it prints failures = 33, and the CI run of commit b001527 counts the fault as caught.
