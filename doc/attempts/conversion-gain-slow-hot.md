# Conversion gain at the slow corner and 85 C: attempts

With the lean ring the receiver runs at the slow corner, and conversion_gain at f_LO 0.7 GHz reads 3.55 dB at -40 C but 1.65 dB at 85 C, against the specification's 3 dB (sign-off run of 2026-12-20 on commit ea3bd17). At f_LO 0.6 GHz the slow corner gives 9.15 dB, so the loss is in the clock path at 4.2 GHz, not in the passive path or the transconductors.

The cause is the phase gap. The phase driver makes its gap with a weak NMOS stack that delays the start of each phase, and at ss that stack is slow out of proportion: the gap is 11 ps at tt, 9 ps at fast and 67 ps at slow, which takes more than a quarter of the 238 ps window.

| Attempt | What was changed | Figure | Run |
|---|---|---|---|
| 1 | Stack at 1.45u, sampling-edge PMOS at 3u (the design before commit f419fb3) | gap 11.0 ps tt, 8.8 ps fast, 67.0 ps slow; conversion gain 1.65 dB at slow and 85 C | sign-off run of 2026-12-20 on commit ea3bd17; phases deck as a block testbench |
| 2 | Stack at 2.4u | conversion gain 3.37 dB at slow and 85 C, but at 2.2u the phases already overlap at tt (-13.7 ps) and fast (-9.8 ps) | conversion and phases decks as block testbenches, on a copy of commit ea3bd17 |
| 3 | Logical non-overlap: each driver a NAND of q, not pd and the previous phase's phb, so that a phase starts only after the previous one has ended (three-high stack 3u, 2u, 3u) | gap 65.6 ps tt, 47.6 ps fast, 162 ps slow, 144 ps at slow and 85 C, because the start now waits for the previous driver and then for the three-high stack | phases deck as a block testbench, on a copy of commit 3b41a44 |

| 4 | The gap made from the previous phase's end: each driver inverts its q for the next driver, and phb is a NAND of q and the previous driver's inverted q (pd first in a NOR, then in a third stack device, then on a header of the inverter) | gap 7.0 to 10.7 ps at tt, 5.3 to 5.6 ps at fast, 42 to 51 ps at slow; with the stack at 3.6u 4.5 ps at tt, 0.7 ps at fast and 31 ps at slow and 85 C, where the conversion gain was still only 2.09 dB | phases and conversion decks as block testbenches with the new driver in a scratch netlist, on commit 73b0725 |
| 5 | Sampling-edge PMOS of the driver from 3u to 8u, stack from 1.45u to 3.2u (committed) | gap 14.3 ps at tt, 8.1 ps at fast, 52.7 ps at slow; conversion gain 7.40 dB at slow and -40 C, 4.81 dB at slow and 85 C | `signoff sim` of phases and conversion at tt, slow and fast, commit f419fb3 |

Attempt 4 showed that the gap was not the cause. A probe of the slow corner (q, the inverted q, phb and ph of two adjacent phases) found phb rising with an 85 ps edge (20 to 80 %) through the 3u PMOS, against the 15 ps edges of the bench phases. That edge is the switch's falling edge, the sampling instant, and at the 15th harmonic (95 ps period at 10.5 GHz) a slow sampling edge averages the input over much of an RF period. Widening the PMOS that lifts phb sharpens that edge, and the stack is widened with it to keep the gap between 5 and 20 ps at tt. The row is met at every corner with that change. A sweep of the PMOS width at slow and 85 C gave 4.04 dB at 6u with a 2.4u stack, 4.52 dB at 8u with 3.2u and 4.60 dB at 10u with 4u (block testbenches, commit 73b0725 with a scratch driver).

## On the drawn core

With the extracted core in every bench (commit 94f0197), the drawn core's wire on the phase nets (about 20 fF on each ph and 12 fF on each phb) took the gain at slow back below the limit: 2.85 dB at -40 C and -0.21 dB at 85 C (`signoff sim` of conversion at slow). The runs below are the conversion deck as a block testbench at slow and 85 C on the extracted core, with the widths set in a scratch copy of the netlists.

| Attempt | What was changed | Figure | Run |
|---|---|---|---|
| 6 | Phase driver's sampling-edge PMOS to 12u and 16u, stack scaled with it | no IF tone: the heavier tap on q stops the ring at slow and 85 C | conversion deck, block testbench, extracted core of commit 94f0197 |
| 7 | Driver in three stages, a 2u/1u inverter on the tap, a 6u/3u inverter and the last stage at 16u with a stack of 4.4u to 6.4u | 1.4 to 2.1 dB, IF output 4.3 to 4.4 mV against 5.5 mV on the schematic | same |
| 8 | Attempt 7 with the core's last buffer pull-down twice as wide (8u) and its pull-up cut to 6u, stack 7u | 3.61 dB at 85 C, 6.03 dB at -40 C; gap 14.8 ps at tt and 13.2 ps at fast; 8.36 dB at tt and 7.17 dB at fast | same, with the last buffer widths scaled in the extracted netlist |

The input match was checked on the same runs from the port voltage's phasor at the RF frequency: S11 is -20.6 dB at tt on the extracted core, so the extra 55 fF on the switch node did not detune it there, and no retune was made.
