Squarer self-bias loop gain
* The loop is the first inverter (MN1, MP1) closed by RF through the feedback
* switch. Its nets in and out1 are not ports, so the loop is not broken: a unit
* AC current is injected into xsq.in, then into xsq.out1, and the two-node
* impedance matrix gives the admittance matrix Y. The passive part of Y is
* reciprocal, so Y21 - Y12 is the inverter's transconductance and the return
* ratio of that transconductance is T = -(Y21 - Y12) Y12 / (Y11 Y22 - Y12^2).
* T equals the broken-loop gain of a controlled-source loop exactly, and it
* is read with the usual convention: phase margin = 180 + phase(T) at |T| = 1.

* supplies, pd low
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* lo_in terminated by the 50 ohm LO source
vlo src 0 dc 0 ac 0
rlo src lo_in 50

* clk loaded by a stand-in for the rebuilt clock path: one 8u/4u inverter into 10 fF, and 10 fF of route on clk
xsq lo_in pd clk vdd vss hf_squarer
xstand clk stand_out vdd vss squarer_stand_in
xstand_load stand_out vss cparasitic C=10f
xroute clk vss cparasitic C=10f

.subckt squarer_stand_in a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends

* injection currents, one at a time
iin 0 xsq.in dc 0 ac 1
iout 0 xsq.out1 dc 0 ac 0

.save v(xsq.in) v(xsq.out1)

.control
set num_threads=1

* inject at in, then at out1
ac dec 50 1e6 100e9
echo "squarer_loop: injection at in done"
alter @iin[acmag] = 0
alter @iout[acmag] = 1
ac dec 50 1e6 100e9
echo "squarer_loop: injection at out1 done"

* admittance matrix and return ratio
let z11 = ac1.v(xsq.in)
let z21 = ac1.v(xsq.out1)
let z12 = v(xsq.in)
let z22 = v(xsq.out1)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let loop = -(y21 - y12)*y12/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* unity crossing; a loop that never reaches 0 dB leaves unity_hz failed and stops the deck
meas ac gain_low find loop_db at=1e6
let crossing = 0
meas ac crossing when loop_db=0 fall=1
if crossing = 0
  echo "squarer_loop: loop gain never crosses 0 dB, no phase margin"
  quit 1
end
meas ac phase_deg find loop_deg at=$&crossing
let loop_gain_db = gain_low
let unity_hz = crossing
let phase_margin_deg = 180 + phase_deg
print loop_gain_db unity_hz phase_margin_deg
.endc
.end
