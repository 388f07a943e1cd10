* hf_clockgen six-phase clock generator

.subckt hf_clockgen clk pd cnt_rst_n pre_en e1 e2 e3 s1 s2 s3 sb1 sb2 sb3 seq_clk vdd_drv vdd vss

* power-down decode
XMpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* synchroniser reset, low while pd is high or cnt_rst_n is low
XMsrp1 srst pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMsrp2 srst cnt_rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMsrn1 srst pdb srx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMsrn2 srx cnt_rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMsip srst_n srst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMsin srst_n srst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* reset synchroniser
* The first stage takes the release itself as data, so a runt clk during the
* squarer's start-up cannot set it early. Its reset then agrees with its data.
xsync1 clk cnt_rst_n sync1 sync1b srst_n vdd vss hf_tspc
xsync2 clk sync1 rel relb srst_n vdd vss hf_tspc
xsync3 clkb_ring rel run runb srst_n vdd vss hf_tspc

* ring clock gate
* The ring runs on the gated complement of clk. Its set and reset let go on rel.
* The third synchroniser stage sets run on the gate's clkb, a small NOR of clk
* and pd, and the gate opens at the next clk high phase, so the first pulse is a
* whole one about one clk period after rel.
xgate_ring clk run pd clk_ring clkb_ring vdd vss hf_clock_gate

* ring counter, a plain shift held at 100000
* No self-correction: a lost or doubled token stays until the next pd cycle.
xring1 clk_ring q6 q1 qb1 relb vdd vss hf_tspc_set
xring2 clk_ring q1 q2 qb2 rel vdd vss hf_tspc
xring3 clk_ring q2 q3 qb3 rel vdd vss hf_tspc
xring4 clk_ring q3 q4 qb4 rel vdd vss hf_tspc
xring5 clk_ring q4 q5 qb5 rel vdd vss hf_tspc
xring6 clk_ring q5 q6 qb6 rel vdd vss hf_tspc

* divide-by-3 ring, held at 100 with the six-stage ring and let go with it
* w_p is high for the windows of phase p and phase p+3.
xdiv1 clk_ring w3 w1 wb1 relb vdd vss hf_tspc_set
xdiv2 clk_ring w1 w2 wb2 rel vdd vss hf_tspc
xdiv3 clk_ring w2 w3 wb3 rel vdd vss hf_tspc

* sampling edges, one driver for each pair
xedge1 w1 pd e1 vdd_drv vss hf_edge_driver
xedge2 w2 pd e2 vdd_drv vss hf_edge_driver
xedge3 w3 pd e3 vdd_drv vss hf_edge_driver

* steering latches, set by q(p-1) and reset by q(p+2)
* s_p selects phase p and sb_p phase p+3. In power-down q1 holds latch 2 set.
xsteer1 q6 q3 pd s1 sb1 vdd_drv vss hf_steer
xsteer2 q1 q4 pd s2 sb2 vdd_drv vss hf_steer
xsteer3 q2 q5 pd s3 sb3 vdd_drv vss hf_steer

* prescaler clock gate and stop
* The stages are reset from the latched enable, which falls only while clk_pre
* rests low, so the reset never fights a running clock.
xgate_pre clk pre_en clk_pre pre_run pre_hold vdd vss hf_prescaler_gate
XMprp1 prx pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMprp2 pre_rst_n pre_hold prx vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMprn1 pre_rst_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMprn2 pre_rst_n pre_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* prescaler, three toggle stages
xpre1 clk_pre pre1b pre1 pre1b pre_rst_n vdd vss hf_tspc
xpre2 pre1 pre2b pre2 pre2b pre_rst_n vdd vss hf_tspc
xpre3 pre2 pre3b pre3 pre3b pre_rst_n vdd vss hf_tspc

* seq_clk buffer
* 2u output: a few kit flip-flop clock pins and the route to the sequencer
XMsb1p seqx pre3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMsb1n seqx pre3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMsb2p seq_clk seqx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMsb2n seq_clk seqx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* wire loads
Xcclk clk vss cparasitic C=10f
Xcring clk_ring vss cparasitic C=10f
Xcpre clk_pre vss cparasitic C=2f
Xcq1 q1 vss cparasitic C=2f
Xcq2 q2 vss cparasitic C=2f
Xcq3 q3 vss cparasitic C=2f
Xcq4 q4 vss cparasitic C=2f
Xcq5 q5 vss cparasitic C=2f
Xcq6 q6 vss cparasitic C=2f
Xcrel rel vss cparasitic C=5f
Xcrun run vss cparasitic C=2f
Xcclkb clkb_ring vss cparasitic C=3f
Xcsr srst_n vss cparasitic C=1f
Xcpr pre_rst_n vss cparasitic C=2f
Xcseq seq_clk vss cparasitic C=5f
Xcw1 w1 vss cparasitic C=2f
Xcw2 w2 vss cparasitic C=2f
Xcw3 w3 vss cparasitic C=2f
Xce1 e1 vss cparasitic C=10f
Xce2 e2 vss cparasitic C=10f
Xce3 e3 vss cparasitic C=10f
Xcs1 s1 vss cparasitic C=5f
Xcs2 s2 vss cparasitic C=5f
Xcs3 s3 vss cparasitic C=5f
Xcsb1 sb1 vss cparasitic C=5f
Xcsb2 sb2 vss cparasitic C=5f
Xcsb3 sb3 vss cparasitic C=5f
.ends
