# Edge driver input and the phase gap

The gap between adjacent phases comes from the race between the window's end (w falls, e rises, the NOR's fall NMOS pulls ph down) and the next window's start (w rises, e falls, the NOR's series PMOS pull ph up). Both paths start at the same divide-by-3 flip-flop, so the gap is set by the edge driver and the NOR alone.

## Series stack at the input

The first edge driver had a NAND of w and not pd as its first stage. At the slow corner it gave gaps of 100 to 130 ps against 12 ps at tt. A TSPC output at ss and -40 C rises quickly to about 0.6 V and then creeps to the rail over about 100 ps, and the NAND's two series NMOS barely conducted with that gate voltage, so the start of every window came about 120 ps late. The first stage is now a plain inverter, and pd acts on the last stage through a footer and a small pull-up on e.

## Trip point

The first inverter's ratio moves the gap by tens of picoseconds, and it moves it differently at each corner, because the creeping rise of w reaches a high trip point late only at the slow corner:

| First stage, PMOS/NMOS | Gap at tt | Gap at slow |
|---|---|---|
| 4u/2u | +16 ps | +116 to +133 ps |
| 3u/3u | -20 ps | +32 to +41 ps |
| 2u/4u | -65 ps | -36 to -45 ps |

A low trip point (a strong NMOS) keeps the slow corner closest to tt, and the gap is then opened by the last stage's weak NMOS, which slows the fall of e. With 2.5u/4u and a 6.5u NMOS the gap is 11 ps at tt, 9.5 ps at fast, 40 ps at slow_hot and 78 to 86 ps at slow on the clock generator's testbench (tclsh scripts/blocksim.tcl with benches/blocks/clockgen_squarer.spice and the phases saved, scratch copies of commit fe79382). The spread from tt to slow comes in about equal parts from the flip-flop's rise against its fall, the edge driver and the NOR's series PMOS, which all slow more at ss and -40 C than the NMOS paths do. The phases still stay above 0.9 vdd for about 65 ps at slow.
