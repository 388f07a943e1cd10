# Order of the last stage's series PMOS

The last stage of phase p+3 is NOR(e_p, s_p). Its first schematic put the PMOS on e next to ph and the PMOS on s at vdd. During phase p+3's own window the node between them charged to vdd. When s rose to select phase p, that node kept its charge, and when e fell at the start of phase p's window the PMOS on e dumped it onto ph of phase p+3. At the slow corner that phase rose to 0.38 V in its partner's window, enough to half open its switch.

The PMOS on s is now next to ph and the PMOS on e at vdd. The node between them charges while e is low in the other window, but the PMOS on s is off then, and when s selects the phase again e is high and the fall NMOS holds ph low while the node discharges through it. The change also took the PMOS's gate-drain capacitance on e off ph, so the overshoot of ph above the supply at the sampling edge fell from about 120 mV to about 65 mV at tt.
