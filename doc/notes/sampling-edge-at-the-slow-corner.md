# Conversion gain at the slow corner: the sampling edge, not the gap

At the slow corner and 85 C the conversion gain was 1.65 dB, against the specification's 3 dB and 7.21 dB with bench phases (circuit of commit ea3bd17). The loss was first put down to the phase gap, which was 67 ps at slow against 11 ps at tt, because the phase driver makes its gap with a weak NMOS stack.

Cutting the gap did not bring the gain back. A driver that starts each phase from the previous driver's inverted q cut the gap at slow and 85 C to 31 ps, and the gain rose only to 2.09 dB. A probe of two adjacent phases at slow then showed the cause: phb rose with an 85 ps edge (20 to 80 %) through the driver's 3u PMOS, while the bench phases have 15 ps edges. The rise of phb is the switch's falling edge, which is the sampling instant, and a slow sampling edge at 10.5 GHz averages the input over a large part of its 95 ps period.

The driver's PMOS is now 8u and its stack 3.2u, which keeps the gap inside 5 to 20 ps at tt. The gain at slow is 7.40 dB at -40 C and 4.81 dB at 85 C, and the gap is 14.3 ps at tt, 8.1 ps at fast and 52.7 ps at slow (`signoff sim` of conversion and phases, commit f419fb3). The attempts are listed in doc/attempts/conversion-gain-slow-hot.md.

The PMOS is drawn as one finger. With two fingers of 4u the operating point of the whole macro (the wake-up bench at slow) failed with NaN on every node, while one finger of 8u and the former 3u both converged (ngspice on the wake-up deck of `signoff sim`, slow corner, with only the driver's netlist changed).
