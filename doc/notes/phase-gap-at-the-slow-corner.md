# Phase gap at the slow corner

The phase driver makes the non-overlap gap with a weak NMOS stack, so each phase starts late by the time that stack takes to pull phb down. With the lean ring's q edges and the stack at 1.45u the gap is 11 ps at tt, 9 ps at fast and 67 ps at the slow corner (phases deck, circuit of commit ea3bd17). At ss the stack's gate, q, rises slowly and the stack has little overdrive, so its delay grows far more than the other gates' delays. The lost window costs most of the conversion gain at the slow corner: 1.65 dB at 85 C against 7.21 dB with bench phases.

Widening the stack shrinks the gap at ss but makes the phases overlap at tt and fast (2.2u gave -13.7 ps at tt), and gating each phase's start with the previous phase's phb made the gap larger everywhere (65.6 ps at tt). No fix is in the design yet. The runs are in doc/attempts/conversion-gain-slow-hot.md, and the row stands in the pending list.
