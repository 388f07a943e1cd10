# Core layout plan

The core (hf_core) is the only drawn block. It contains the six switches, the six path capacitors and the six last phase buffers. The match coils stay outside it as lumped parts, and every other block stays schematic.

## Placement

- Each path capacitor is four unit cap_cmim of 0.125 pF. The 24 units form one common-centroid array in which path n is interleaved with path n+3, so the pairs that one transconductor subtracts share a centroid.
- Each switch is split into two equal halves of 8 um, and each last buffer into two equal halves. The two halves of every device are placed point-symmetrically about the one common centre of the core, so a linear threshold or oxide gradient moves paths n and n+3 alike.
- The phase routes from the last buffers to the switch gates are matched in length and layer for all six phases, because the falling edge of each phase is its sampling instant.
- The switch node is a star from the centre to the six drains and the match.

## Drawing and checks

The core is drawn by a Tcl script for Magic with the kit's device generators. It then replaces its schematic in every bench through its layout key, and a configuration of kind analog holds one row on hf_core alone with DRC, LVS and extraction. None of this is built yet, and it stands in the pending list.
