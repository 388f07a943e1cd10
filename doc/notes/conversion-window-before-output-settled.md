# Conversion window opened before the output had settled

## Seen

With the tone check in the measurement, the conversion bench at tt and f_LO 0.7 GHz passed with the drift only 0.55 dB inside its limit: 2 IF at -38.0 dB, 3 IF at -41.2 dB and drift at -20.5 dB from the IF bin (2026-12-20). The window started 12 ns after the counter release.

## Cause

When the counter starts, the differential output steps to about -12 mV and decays with a time constant of about 3 ns, the output pole of the 5.4 pF load. The means over single LO periods, with the IF tone taken out, were still -0.55 mV at 15.7 ns, where the window opens. The tail also lifted the 2 IF and 3 IF bins and read into the IF bin.

## Fix

The window now opens 20 ns after the release. The same run then gave 2 IF at -64.0 dB, 3 IF at -61.2 dB and drift at -44.8 dB, and a gain of 7.02 dB against 6.99 dB with 12 ns. The run is 8 ns longer, 51.6 ns in all. A faster output pole, as the baseband bandwidth finding asks for, would shorten this tail.
