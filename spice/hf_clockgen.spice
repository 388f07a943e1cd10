* hf_clockgen six-phase clock generator

.subckt hf_clockgen clk pd cnt_rst_n pre_en phb1 phb2 phb3 phb4 phb5 phb6 seq_clk vdd_drv vdd vss

* power-down decode
* minimum size: pdb only drives two NAND inputs
XMpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* synchroniser reset, low while pd is high or cnt_rst_n is low
XMsrp1 srst pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMsrp2 srst cnt_rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMsrn1 srst pdb srx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMsrn2 srx cnt_rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* 1u: two reset inputs
XMsip srst_n srst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMsin srst_n srst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* prescaler stop, low while pd is high or pre_en is low
XMpsp1 pstop pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMpsp2 pstop pre_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMpsn1 pstop pdb psx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMpsn2 psx pre_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* 1u: three reset inputs
XMpip pstop_n pstop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMpin pstop_n pstop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* reset synchroniser
* Assertion is asynchronous; rel rises one clk-to-q after a rising clk edge.
xsync1 clk vdd vdd sync1 sync1b srst_n vdd vss hf_tspc
xsync2 clk sync1 vdd rel relb srst_n vdd vss hf_tspc

* ring counter
* Every stage resets to 0. Stage 1 takes and(qb1, corr3) = nor(q1..q5), so the
* first clk edge after release loads 100000.
xring1 clk qb1 corr3 q1 qb1 rel vdd vss hf_tspc
xring2 clk q1 vdd q2 qb2 rel vdd vss hf_tspc
xring3 clk q2 vdd q3 qb3 rel vdd vss hf_tspc
xring4 clk q3 vdd q4 qb4 rel vdd vss hf_tspc
xring5 clk q4 vdd q5 qb5 rel vdd vss hf_tspc
xring6 clk q5 vdd q6 qb6 rel vdd vss hf_tspc

* registered correction, corr3 = nor(q2..q5)
* Each register adds the inverse of q1 one cycle ahead, and the ring shifts it
* into place: corr1 = nor(q2,q3), corr2 = nor(q2..q4), corr3 = nor(q2..q5). This
* keeps every gate out of the ring loop. Valid three cycles after any upset.
* 4u: q1n drives three flop inputs and must settle inside one cycle
XMq1p q1n q1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMq1n q1n q1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMq2p q2n q2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMq2n q2n q2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
xcorr1 clk q1n q2n corr1 corr1b rel vdd vss hf_tspc
xcorr2 clk q1n corr1 corr2 corr2b rel vdd vss hf_tspc
xcorr3 clk q1n corr2 corr3 corr3b rel vdd vss hf_tspc

* matching loads
* q3..q6 get the q1n/q2n inverter load; qb2..qb6 the self-feed load of stage 1.
XMl3p vdd q3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMl3n vss q3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMl4p vdd q4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMl4n vss q4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMl5p vdd q5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMl5n vss q5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMl6p vdd q6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMl6n vss q6 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMqd1 vdd q6 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1
XMqd2 vss q6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMb2p vdd qb2 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1
XMb2n vss qb2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMb3p vdd qb3 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1
XMb3n vss qb3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMb4p vdd qb4 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1
XMb4n vss qb4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMb5p vdd qb5 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1
XMb5n vss qb5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMb6p vdd qb6 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1
XMb6n vss qb6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1

* prescaler, three toggle stages
xpre1 clk pre1b vdd pre1 pre1b pstop_n vdd vss hf_tspc
xpre2 pre1 pre2b vdd pre2 pre2b pstop_n vdd vss hf_tspc
xpre3 pre2 pre3b vdd pre3 pre3b pstop_n vdd vss hf_tspc

* seq_clk buffer
* 2u output: a few kit flip-flop clock pins and the route to the sequencer
XMsb1p seqx pre3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMsb1n seqx pre3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMsb2p seq_clk seqx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMsb2n seq_clk seqx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* phase drivers
xdrv1 q1 pd phb1 vdd_drv vss hf_phase_driver
xdrv2 q2 pd phb2 vdd_drv vss hf_phase_driver
xdrv3 q3 pd phb3 vdd_drv vss hf_phase_driver
xdrv4 q4 pd phb4 vdd_drv vss hf_phase_driver
xdrv5 q5 pd phb5 vdd_drv vss hf_phase_driver
xdrv6 q6 pd phb6 vdd_drv vss hf_phase_driver

* wire loads
Xcclk clk vss cparasitic C=10f
Xcq1 q1 vss cparasitic C=2f
Xcq2 q2 vss cparasitic C=2f
Xcq3 q3 vss cparasitic C=2f
Xcq4 q4 vss cparasitic C=2f
Xcq5 q5 vss cparasitic C=2f
Xcq6 q6 vss cparasitic C=2f
Xcc3 corr3 vss cparasitic C=2f
Xcrel rel vss cparasitic C=4f
Xcsr srst_n vss cparasitic C=1f
Xcps pstop_n vss cparasitic C=2f
Xcseq seq_clk vss cparasitic C=5f
.ends
