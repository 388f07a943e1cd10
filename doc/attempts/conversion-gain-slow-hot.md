# Conversion gain at the slow corner and 85 C: attempts

With the lean ring the receiver runs at the slow corner, and conversion_gain at f_LO 0.7 GHz reads 3.55 dB at -40 C but 1.65 dB at 85 C, against the specification's 3 dB (sign-off run of 2026-12-20 on commit ea3bd17). At f_LO 0.6 GHz the slow corner gives 9.15 dB, so the loss is in the clock path at 4.2 GHz, not in the passive path or the transconductors.

The cause is the phase gap. The phase driver makes its gap with a weak NMOS stack that delays the start of each phase, and at ss that stack is slow out of proportion: the gap is 11 ps at tt, 9 ps at fast and 67 ps at slow, which takes more than a quarter of the 238 ps window.

| Attempt | What was changed | Figure | Run |
|---|---|---|---|
| 1 | Stack at 1.45u (committed) | gap 11.0 ps tt, 8.8 ps fast, 67.0 ps slow; conversion gain 1.65 dB at slow and 85 C | sign-off run of 2026-12-20 on commit ea3bd17; phases deck as a block testbench |
| 2 | Stack at 2.4u | conversion gain 3.37 dB at slow and 85 C, but at 2.2u the phases already overlap at tt (-13.7 ps) and fast (-9.8 ps) | conversion and phases decks as block testbenches, on a copy of commit ea3bd17 |
| 3 | Logical non-overlap: each driver a NAND of q, not pd and the previous phase's phb, so that a phase starts only after the previous one has ended (three-high stack 3u, 2u, 3u) | gap 65.6 ps tt, 47.6 ps fast, 162 ps slow, 144 ps at slow and 85 C, because the start now waits for the previous driver and then for the three-high stack | phases deck as a block testbench, on a copy of commit 3b41a44 |

The weak stack cannot give a small gap at ss and a positive one at tt and fast, and the serial non-overlap adds a whole gate to the gap. The next step is a gap made in the last buffer, where the start of a phase is released by the previous phase's own switch-gate node through one fast device, or phases retimed from the ring clock so that both edges come from one clock edge through matched paths. The row stays in the pending list.
