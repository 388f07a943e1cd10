# Sequencer layout misses the kit's global density rules

## Cause

The stock flow places and routes the sequencer without a routing, antenna or spacing violation, but the platform's KLayout deck (sg13g2_minimal.lydrc) also holds the global density rules of a whole chip. The 29 cells cover 523 um2 of a 110 um die. With the fill cells (sg13g2_fill_1, sg13g2_fill_2) in the core, Activ covers 8.9% of the die, GatPoly 8.3% and Metal1 7.6%, against minimums of 35% (15% for GatPoly). The flow's DRC gives 15 errors without metal fill and 13 with the flow's own fill (USE_FILL = 1), which clears only TopMetal1 and TopMetal2.

The kit's KLayout filler (libs.tech/klayout/tech/scripts/filler.py) fills only inside the hole of an EdgeSeal, a seal ring that a block does not have. Run by hand on the final GDS inside a temporary EdgeSeal around the die, it left 5 errors: Activ reached 32.7% and Metal1 27.8%, Metal3 to Metal5 29 to 32%.

## Fix

None yet, so sequencer_route stays on the pending list with 13 violations. The density rules can be met where the sequencer sits inside a filled macro or chip, or by a denser block: a die close to the core with a grid of its own, and diffusion and poly fill for a block without a seal ring. Whether the row should hold the block's own layout to chip-level density is for the specification's owner to decide.

## Run

`signoff sim signoff/hamlet_fold.toml flow --out build/signoff/flow1` at commit 1bd4eb8 (13 errors). The filler trial was run by hand in build/ with `klayout -n sg13g2 -zz -r filler.py` on a copy of 6_final.gds that had an EdgeSeal frame added and removed again, followed by the flow's deck.
