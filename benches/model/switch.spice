Switch conductance of every path at two gate levels

* Gate high level of the last buffers, from the running analog top
.param vgate=1.2
.param vlow={0.7*vgate}
.param itest=100u
.csparam itest=itest
.csparam vlow=vlow

* Every phase high, sw held at 0 V, a small current out of each path
vdd vdd 0 {vdd}
vbuf vbuf 0 {vgate}
vsw sw 0 0
xcore sw 0 0 0 0 0 0 0 0 0 bb1 bb2 bb3 bb4 bb5 bb6 vbuf 0 hf_core
i1 bb1 0 {itest}
i2 bb2 0 {itest}
i3 bb3 0 {itest}
i4 bb4 0 {itest}
i5 bb5 0 {itest}
i6 bb6 0 {itest}

.control
set num_threads=1
option numdgt=10

* On-resistance at the full gate level
op
let r1_ohm = -v(bb1)/itest
let r2_ohm = -v(bb2)/itest
let r3_ohm = -v(bb3)/itest
let r4_ohm = -v(bb4)/itest
let r5_ohm = -v(bb5)/itest
let r6_ohm = -v(bb6)/itest
print r1_ohm r2_ohm r3_ohm r4_ohm r5_ohm r6_ohm

* The same at 70 % of it, for the threshold
alter vbuf dc=$&vlow
op
let low1_ohm = -v(bb1)/itest
let low2_ohm = -v(bb2)/itest
let low3_ohm = -v(bb3)/itest
let low4_ohm = -v(bb4)/itest
let low5_ohm = -v(bb5)/itest
let low6_ohm = -v(bb6)/itest
print low1_ohm low2_ohm low3_ohm low4_ohm low5_ohm low6_ohm
.endc
.end
