# Model port voltage from the resistive source

## Cause

The first form of the model's port figures took the switches' current at the RF from the paths as the model drives them for the output, through the real part of the match's Thevenin at sw (58 ohm at tt) in series with each switch. From that current it solved the sw and port voltages through the match's two-port. At tt it put the port voltage at 0.593 of the EMF against the transistors' 0.507, 1.36 dB high, and S11 at -14.4 dB against the match bench's -22.4 dB, so the gain from the port read 7.50 dB against 8.49 dB (gain_error_db 0.99, model_agreement at tt with the code of commit 4ba90d6). A copy of the conversion deck with v(sw) saved gave the transistors' sw voltage, 0.591 of the EMF.

A run of the same linear switch law, trapezoid gates and path capacitors in ngspice, behind the real hf_match and the core's 146 fF at sw, put the port voltage at 0.513 of the EMF and the sw voltage at 0.588 (transistors 0.507 and 0.591). The sw node's capacitance and the match's reactances supply the charge that a path takes at the start of its window, and a resistive source in series with each path leaves that out. Its output read 9.44 dB from half the EMF against the transistors' 8.62 dB, so the linear switch law itself reads high even with the real source. The run was made by hand behind the header and netlist of the model_agreement run at tt and was not kept.

## Fix

The model now takes the switches' admittance with each path driven from an ideal voltage at sw (R_n = r_n), as a property of the core alone, and closes it with the two-port: V_sw = V_th / (1 + Z_th Y). At tt the time-domain form then gives 0.517 of the EMF at the port, a sw voltage of 0.568 and S11 of -24.7 dB, and gain_error_db is 0.21 (doc/model.md, section Parameters from block runs). The output itself still comes from the paths driven through the resistive Thevenin, which at tt agrees with the transistors within 0.37 dB from half the EMF.
