Phase driver non-overlap gap
.param flo=0.7e9 tlo={1/flo} tsix={tlo/6} tedge=30p tstart=0.3n

* supplies: drivers and last buffers on their own source for the power figure
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0
vpd pd 0 0

* two ring outputs that hand over at the same clk edge, through kit gates for real edges
vsrc1 src1 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tsix-tedge} {tlo})
vsrc2 src2 0 pulse({vdd} 0 {tstart+tsix} {tedge} {tedge} {tsix-tedge} {tlo})
xgate1 q1 src1 vdd vss sg13g2_inv_2
xgate2 q2 src2 vdd vss sg13g2_inv_2

* drivers under test
xdrv1 q1 pd phb1 vdrv vss hf_phase_driver
xdrv2 q2 pd phb2 vdrv vss hf_phase_driver

* last buffers as in the core, each loading one 16 um switch gate
xbp1 ph1 phb1 vdrv vdrv sg13_lv_pmos w=6u l=0.13u ng=2 m=1
xbn1 ph1 phb1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xsw1 vss ph1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xbp2 ph2 phb2 vdrv vdrv sg13_lv_pmos w=6u l=0.13u ng=2 m=1
xbn2 ph2 phb2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xsw2 vss ph2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1

.option method=gear reltol=1e-4
.save v(ph1) v(ph2) v(q1) v(q2) v(vdd) i(vdrv)

.control
set num_threads=1
tran 0.5p 3.2n
echo "phase_driver_gap: transient done"

* gap at 0.3 vdd in the second LO period
meas tran supply avg v(vdd) from=0 to=3.2n
let threshold = 0.3*supply
let half = 0.5*supply
meas tran fall1 when v(ph1)=$&threshold fall=2
meas tran rise2 when v(ph2)=$&threshold rise=2
let gap_ps = (rise2 - fall1)*1e12

* delays from q to the buffered phase
meas tran qrise1 when v(q1)=$&half rise=2
meas tran qfall1 when v(q1)=$&half fall=2
meas tran phrise1 when v(ph1)=$&half rise=2
meas tran phfall1 when v(ph1)=$&half fall=2
let on_delay_ps = (phrise1 - qrise1)*1e12
let off_delay_ps = (phfall1 - qfall1)*1e12

* two drivers with their buffers over one LO period, scaled to six
meas tran idrv avg i(vdrv) from=1.7n to=3.128571n
let six_drivers_mw = -3*idrv*supply*1e3
print gap_ps on_delay_ps off_delay_ps six_drivers_mw
.endc
.end
