# Model agreement at the slow corner

At the slow corner the model reads 11.0 dB and the transistors 7.7 dB from the matched port voltage (gain_error_db 3.36 dB, model_agreement at slow, commit f9edb97). At tt and fast the two agree within 0.4 dB.

## Where the loss is

The transconductors and the load are not the cause. In the slow conversion run the IF output over the six-path sum at the bb nodes is 1.251, and the block run of the baseband chain gives 1.261 (conversion deck with the bb nodes saved, extracted core of commit f9edb97).

The loss is in the passive part. The six-path sum at the IF is 0.968 of the port's EMF at slow and 1.287 at tt. Four runs on the extracted netlist of the slow corner separate it. Each is the conversion deck or a reduced copy of it, run with ngspice by hand behind the header and cells of the model_agreement run at slow, with the bb nodes saved:

| Run | Six-path sum over EMF (transistors) | Model with the same parameters |
|---|---|---|
| switches and ideal phase pulses (26 ps fall) from a resistive source | 1.697 | 1.636 |
| the same pulses through the real match | 1.426 | 1.583 |
| the real clock path from a resistive source (55.6 ohm in place of the match) | 1.242 | 1.463 |
| the real clock path and the real match (the conversion bench) | 0.968 | 1.413 |

With ideal pulses and a resistive source the model is within 0.3 dB. The real phases at slow put it 1.4 dB high even from a resistive source, and the match adds about 1.9 dB more with those phases (0.9 dB with ideal pulses).

The phase at slow never has a flat top. It rises over about 200 ps like an RC charge and reaches its 1.07 V peak only 44 ps before the fall, and the switch threshold at ss and -40 C is 0.59 V. The 50 % width is 160 ps against 201 ps at tt, and the sw node floats for about 78 ps between windows while the match's coil keeps driving it. Driving the six paths with the slow run's own sw waveform and its own gate waveform, through the model's switch law, gives 6.91 mV at the IF against the transistors' 6.12 mV (1.0 dB high). A trapezoid gate gives 7.30 mV. A reactive source with the real gate waveform (integrated outside the model) still gives 1.36 of the EMF against 0.97.

So no source model tried closes the gap. The loss at slow comes from the switches' behaviour under the slow, low-overdrive gate together with the match, and the model's static switch law does not hold there.

## What would close it

The model must be fitted or tabulated against a transistor switch that is driven by the real gate, and not only from the static conductance. Alternatively, the clock path could give the switch a full gate at the slow corner. That would also recover part of the design target of 4.5 dB at slow and 85 C. Neither was done in this issue.
