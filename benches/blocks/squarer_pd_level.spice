Squarer input level held by the leakage divider in power-down, LO off
* With no LO the level on in is set by leakage alone, so this is where in settles
* after a long power-down; the operating point has no time limit.

* supplies, pd high
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 {vdd}

* LO source at rest, 50 ohm
vlo src 0 0
rlo src lo_in 50

xsq lo_in pd clk vdd vss hf_squarer
xstand clk stand_out vdd vss squarer_stand_in
xstand_load stand_out vss cparasitic C=10f
xroute clk vss cparasitic C=10f

.subckt squarer_stand_in a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends

.option rshunt=1e12

.control
set num_threads=1
op
echo "squarer_pd_level: operating point done"
let input_level = v(xsq.in)
let out1_level = v(xsq.out1)
let clk_level = v(clk)
let supply = v(vdd)
let pd_current_na = -i(vdd)*1e9
print input_level out1_level clk_level supply pd_current_na
.endc
.end
