Clock generator power-down from mid-rail nodes
.include ../../../spice/hf_clockgen.spice

.param tstop=10n
.csparam vdd={vdd}

vblock vddcg 0 {vdd}
vbench vddb 0 {vdd}

* clk held low, as the gated squarer leaves it
vsrc clkin 0 {vdd}
xclk clk clkin vddb 0 sg13g2_inv_8

vrel relin 0 0
xrel cnt_rst_n relin vddb 0 sg13g2_buf_1
vpd pd 0 {vdd}
vpre pre_en 0 {vdd}
xcg clk pd cnt_rst_n pre_en phb1 phb2 phb3 phb4 phb5 phb6 seq_clk vddcg vddcg 0 hf_clockgen

* every flip-flop node at mid-rail
.ic v(xcg.xsync1.n1)={vdd/2} v(xcg.xsync1.n2)={vdd/2} v(xcg.xsync1.x0)={vdd/2}
.ic v(xcg.xsync1.x1)={vdd/2} v(xcg.xsync1.x2)={vdd/2} v(xcg.xsync1.x3)={vdd/2}
.ic v(xcg.xsync1.x5)={vdd/2} v(xcg.sync1)={vdd/2} v(xcg.sync1b)={vdd/2} v(xcg.xsync2.n1)={vdd/2}
.ic v(xcg.xsync2.n2)={vdd/2} v(xcg.xsync2.x0)={vdd/2} v(xcg.xsync2.x1)={vdd/2}
.ic v(xcg.xsync2.x2)={vdd/2} v(xcg.xsync2.x3)={vdd/2} v(xcg.xsync2.x5)={vdd/2} v(xcg.rel)={vdd/2}
.ic v(xcg.relb)={vdd/2} v(xcg.xring1.n1)={vdd/2} v(xcg.xring1.n2)={vdd/2} v(xcg.xring1.x0)={vdd/2}
.ic v(xcg.xring1.x1)={vdd/2} v(xcg.xring1.x2)={vdd/2} v(xcg.xring1.x3)={vdd/2}
.ic v(xcg.xring1.x5)={vdd/2} v(xcg.q1)={vdd/2} v(xcg.qb1)={vdd/2} v(xcg.xring2.n1)={vdd/2}
.ic v(xcg.xring2.n2)={vdd/2} v(xcg.xring2.x0)={vdd/2} v(xcg.xring2.x1)={vdd/2}
.ic v(xcg.xring2.x2)={vdd/2} v(xcg.xring2.x3)={vdd/2} v(xcg.xring2.x5)={vdd/2} v(xcg.q2)={vdd/2}
.ic v(xcg.qb2)={vdd/2} v(xcg.xring3.n1)={vdd/2} v(xcg.xring3.n2)={vdd/2} v(xcg.xring3.x0)={vdd/2}
.ic v(xcg.xring3.x1)={vdd/2} v(xcg.xring3.x2)={vdd/2} v(xcg.xring3.x3)={vdd/2}
.ic v(xcg.xring3.x5)={vdd/2} v(xcg.q3)={vdd/2} v(xcg.qb3)={vdd/2} v(xcg.xring4.n1)={vdd/2}
.ic v(xcg.xring4.n2)={vdd/2} v(xcg.xring4.x0)={vdd/2} v(xcg.xring4.x1)={vdd/2}
.ic v(xcg.xring4.x2)={vdd/2} v(xcg.xring4.x3)={vdd/2} v(xcg.xring4.x5)={vdd/2} v(xcg.q4)={vdd/2}
.ic v(xcg.qb4)={vdd/2} v(xcg.xring5.n1)={vdd/2} v(xcg.xring5.n2)={vdd/2} v(xcg.xring5.x0)={vdd/2}
.ic v(xcg.xring5.x1)={vdd/2} v(xcg.xring5.x2)={vdd/2} v(xcg.xring5.x3)={vdd/2}
.ic v(xcg.xring5.x5)={vdd/2} v(xcg.q5)={vdd/2} v(xcg.qb5)={vdd/2} v(xcg.xring6.n1)={vdd/2}
.ic v(xcg.xring6.n2)={vdd/2} v(xcg.xring6.x0)={vdd/2} v(xcg.xring6.x1)={vdd/2}
.ic v(xcg.xring6.x2)={vdd/2} v(xcg.xring6.x3)={vdd/2} v(xcg.xring6.x5)={vdd/2} v(xcg.q6)={vdd/2}
.ic v(xcg.qb6)={vdd/2} v(xcg.xcorr1.n1)={vdd/2} v(xcg.xcorr1.n2)={vdd/2} v(xcg.xcorr1.x0)={vdd/2}
.ic v(xcg.xcorr1.x1)={vdd/2} v(xcg.xcorr1.x2)={vdd/2} v(xcg.xcorr1.x3)={vdd/2}
.ic v(xcg.xcorr1.x5)={vdd/2} v(xcg.corr1)={vdd/2} v(xcg.corr1b)={vdd/2} v(xcg.xcorr2.n1)={vdd/2}
.ic v(xcg.xcorr2.n2)={vdd/2} v(xcg.xcorr2.x0)={vdd/2} v(xcg.xcorr2.x1)={vdd/2}
.ic v(xcg.xcorr2.x2)={vdd/2} v(xcg.xcorr2.x3)={vdd/2} v(xcg.xcorr2.x5)={vdd/2} v(xcg.corr2)={vdd/2}
.ic v(xcg.corr2b)={vdd/2} v(xcg.xcorr3.n1)={vdd/2} v(xcg.xcorr3.n2)={vdd/2} v(xcg.xcorr3.x0)={vdd/2}
.ic v(xcg.xcorr3.x1)={vdd/2} v(xcg.xcorr3.x2)={vdd/2} v(xcg.xcorr3.x3)={vdd/2}
.ic v(xcg.xcorr3.x5)={vdd/2} v(xcg.corr3)={vdd/2} v(xcg.corr3b)={vdd/2} v(xcg.xpre1.n1)={vdd/2}
.ic v(xcg.xpre1.n2)={vdd/2} v(xcg.xpre1.x0)={vdd/2} v(xcg.xpre1.x1)={vdd/2} v(xcg.xpre1.x2)={vdd/2}
.ic v(xcg.xpre1.x3)={vdd/2} v(xcg.xpre1.x5)={vdd/2} v(xcg.pre1)={vdd/2} v(xcg.pre1b)={vdd/2}
.ic v(xcg.xpre2.n1)={vdd/2} v(xcg.xpre2.n2)={vdd/2} v(xcg.xpre2.x0)={vdd/2} v(xcg.xpre2.x1)={vdd/2}
.ic v(xcg.xpre2.x2)={vdd/2} v(xcg.xpre2.x3)={vdd/2} v(xcg.xpre2.x5)={vdd/2} v(xcg.pre2)={vdd/2}
.ic v(xcg.pre2b)={vdd/2} v(xcg.xpre3.n1)={vdd/2} v(xcg.xpre3.n2)={vdd/2} v(xcg.xpre3.x0)={vdd/2}
.ic v(xcg.xpre3.x1)={vdd/2} v(xcg.xpre3.x2)={vdd/2} v(xcg.xpre3.x3)={vdd/2} v(xcg.xpre3.x5)={vdd/2}
.ic v(xcg.pre3)={vdd/2} v(xcg.pre3b)={vdd/2}

.options method=gear reltol=1e-4 rshunt=1e12
.save i(vblock) v(xcg.xsync1.n1) v(xcg.xsync1.n2) v(xcg.sync1) v(xcg.sync1b) v(xcg.xsync2.n1) v(xcg.xsync2.n2) v(xcg.rel) v(xcg.relb) v(xcg.xring1.n1) v(xcg.xring1.n2) v(xcg.q1) v(xcg.qb1) v(xcg.xring2.n1) v(xcg.xring2.n2) v(xcg.q2) v(xcg.qb2) v(xcg.xring3.n1) v(xcg.xring3.n2) v(xcg.q3) v(xcg.qb3) v(xcg.xring4.n1) v(xcg.xring4.n2) v(xcg.q4) v(xcg.qb4) v(xcg.xring5.n1) v(xcg.xring5.n2) v(xcg.q5) v(xcg.qb5) v(xcg.xring6.n1) v(xcg.xring6.n2) v(xcg.q6) v(xcg.qb6) v(xcg.xcorr1.n1) v(xcg.xcorr1.n2) v(xcg.corr1) v(xcg.corr1b) v(xcg.xcorr2.n1) v(xcg.xcorr2.n2) v(xcg.corr2) v(xcg.corr2b) v(xcg.xcorr3.n1) v(xcg.xcorr3.n2) v(xcg.corr3) v(xcg.corr3b) v(xcg.xpre1.n1) v(xcg.xpre1.n2) v(xcg.pre1) v(xcg.pre1b) v(xcg.xpre2.n1) v(xcg.xpre2.n2) v(xcg.pre2) v(xcg.pre2b) v(xcg.xpre3.n1) v(xcg.xpre3.n2) v(xcg.pre3) v(xcg.pre3b)

.control
tran 5p 10n

* supply current once the nodes have settled
meas tran iblock avg i(vblock) from=5n to=10n
let powerdown_idd_ua = -1e6*iblock
print powerdown_idd_ua

* worst distance from a rail at the end
let worst = 0
foreach node xcg.xsync1.n1 xcg.xsync1.n2 xcg.sync1 xcg.sync1b xcg.xsync2.n1 xcg.xsync2.n2 xcg.rel xcg.relb xcg.xring1.n1 xcg.xring1.n2 xcg.q1 xcg.qb1 xcg.xring2.n1 xcg.xring2.n2 xcg.q2 xcg.qb2 xcg.xring3.n1 xcg.xring3.n2 xcg.q3 xcg.qb3 xcg.xring4.n1 xcg.xring4.n2 xcg.q4 xcg.qb4 xcg.xring5.n1 xcg.xring5.n2 xcg.q5 xcg.qb5 xcg.xring6.n1 xcg.xring6.n2 xcg.q6 xcg.qb6 xcg.xcorr1.n1 xcg.xcorr1.n2 xcg.corr1 xcg.corr1b xcg.xcorr2.n1 xcg.xcorr2.n2 xcg.corr2 xcg.corr2b xcg.xcorr3.n1 xcg.xcorr3.n2 xcg.corr3 xcg.corr3b xcg.xpre1.n1 xcg.xpre1.n2 xcg.pre1 xcg.pre1b xcg.xpre2.n1 xcg.xpre2.n2 xcg.pre2 xcg.pre2b xcg.xpre3.n1 xcg.xpre3.n2 xcg.pre3 xcg.pre3b
  let v_end = v($node)[length(time) - 1]
  let off = v_end
  if vdd - v_end < off
    let off = vdd - v_end
  end
  if off > worst
    let worst = off
  end
end
let node_off_rail_mv = 1e3*worst
print node_off_rail_mv
.endc
.end
