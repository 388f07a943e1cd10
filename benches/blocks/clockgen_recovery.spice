Ring recovery from upset states
.include ../../../spice/hf_clockgen.spice

* clk rate per corner: 4.8 GHz at slow, 3.6 GHz at fast, 4.2 GHz at tt
.param fclk={vdd < 1.1 ? 4.8e9 : (vdd > 1.3 ? 3.6e9 : 4.2e9)}
.param tclk={1/fclk} tstart=0.2n
.param start=0
.csparam tclk={tclk}
.csparam tstart={tstart}
.csparam vdd={vdd}

vblock vddcg 0 {vdd}
vbench vddb 0 {vdd}

* clk from a pulse with 30 ps edges through a kit inverter
vsrc clkin 0 pulse({vdd} 0 {tstart} 30p 30p {tclk/2-30p} {tclk})
xclk clk clkin vddb 0 sg13g2_inv_8

* cnt_rst_n held inactive through a kit tie cell
xtie cnt_rst_n vddb 0 sg13g2_tiehi
vpd pd 0 0
vpre pre_en 0 {vdd}
xcg clk pd cnt_rst_n pre_en phb1 phb2 phb3 phb4 phb5 phb6 seq_clk vddcg vddcg 0 hf_clockgen

bcount count 0 v=u(v(xcg.q1)-vdd/2)+u(v(xcg.q2)-vdd/2)+u(v(xcg.q3)-vdd/2)+u(v(xcg.q4)-vdd/2)+u(v(xcg.q5)-vdd/2)+u(v(xcg.q6)-vdd/2)

* synchroniser released, correction registers cleared
.ic v(xcg.sync1)={vdd} v(xcg.sync1b)=0 v(xcg.rel)={vdd} v(xcg.relb)=0
.ic v(xcg.corr1)=0 v(xcg.corr1b)={vdd} v(xcg.corr2)=0 v(xcg.corr2b)={vdd} v(xcg.corr3)=0 v(xcg.corr3b)={vdd}

* start state: 0 = 000000, 1 = 111111, 2 = 110000
.param b1={start > 0 ? vdd : 0} b2={start > 0 ? vdd : 0} b3={start == 1 ? vdd : 0}
.ic v(xcg.q1)={b1} v(xcg.qb1)={vdd-b1} v(xcg.q2)={b2} v(xcg.qb2)={vdd-b2}
.ic v(xcg.q3)={b3} v(xcg.qb3)={vdd-b3} v(xcg.q4)={b3} v(xcg.qb4)={vdd-b3}
.ic v(xcg.q5)={b3} v(xcg.qb5)={vdd-b3} v(xcg.q6)={b3} v(xcg.qb6)={vdd-b3}

* rshunt gives the floating dynamic nodes a DC path: without it the cold
* operating point fails. 1 pA/V per node is far below any figure taken here.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(count) v(xcg.q1)

.control
let names = 0
foreach state 0 1 2
  alterparam start = $state
  reset
  tran 1p 5n
  let tc = tclk
  let n = 0
  let last = -1
  let first = -1
  while n < 20
    let ts = tstart + (n + 1)*tc
    set at = "$&ts"
    meas tran ones find v(count) at=$at
    if ones > 0.5 & ones < 1.5
      if first < 0
        let first = n + 1
      end
    else
      let first = -1
    end
    let n = n + 1
  end
  if $state = 0
    let recovery_000000_cycles = first
    print recovery_000000_cycles
  end
  if $state = 1
    let recovery_111111_cycles = first
    print recovery_111111_cycles
  end
  if $state = 2
    let recovery_110000_cycles = first
    print recovery_110000_cycles
  end
end
.endc
.end
