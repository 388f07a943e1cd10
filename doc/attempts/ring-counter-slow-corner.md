# Ring counter at the slow corner: attempts

The rows conversion_gain, phase_gap, supply_ripple and wakeup are not met at the slow corner (ss, 1.08 V, -40 C) because the six-stage TSPC ring does not divide by 6 there with clk at 4.2 GHz (f_LO 0.7 GHz) from the squarer. The ring divides correctly at tt and at the fast corner. At slow it divides correctly with clk at 1.8 GHz (f_LO 0.3 GHz), and fails from 3.6 GHz up, so the flip-flop is too slow by a factor of about 1.5 at that corner. The rows stay pending. They are not marked out of reach, because the analysis points to a flip-flop and counter redesign that has not been tried yet.

Every run below is a block testbench with the LO from its 50 ohm source through the real squarer. The figure is each q's period and high time in clk periods (one-hot divide by 6 shows 6.00 and about 0.93).

| Attempt | What was changed | Figure | Run |
|---|---|---|---|
| 1 | First cut: 16-MOS hf_tspc (second-stage NMOS 2x, reset on n1 and qb), ring correction NOR(Q1..Q5) in two gate levels | fails at tt 4.2 GHz; correction moved to registers (corr1 to corr3), then tt one-hot with an ideal clock, slow fails at 4.8 and 4.2 GHz | benches/blocks/clockgen_run.spice at tt and slow, ideal and kit-inverter clocks |
| 2 | Squarer output stages from 12u/6u and 24u/12u to 16u/8u and 48u/24u; then inside hf_tspc: n1 and qb stacks at 2u and 2.4u, MP4 3u, MP3 up to 3.5u, output inverter up to 4u/2.4u; squarer last stages up to 72u/36u | tt one-hot with the stronger squarer (q period 6.00, high 0.93), clk edges at slow 60 ps; every flip-flop sizing failed at slow (q1 period 2.96 or 2.00, q4 to q6 never rise), and the larger ones made adjacent phases overlap at tt (high 1.13) | benches/blocks/clockgen_in_top.spice and benches/blocks/clockgen_squarer.spice at tt and slow, 4.2 GHz |
| 3 | q1n and q2n correction inverters and the q3 to q6 dummy loads from 4u/2.4u to 1u/0.6u, n1 stack at 2u, output inverter 3u/2.4u | slow still fails (q1 period 3.43, q5 and q6 never rise); tt then fails too (every q toggles, period 2.00), a hold race of the faster q into the next stage's first stage | benches/blocks/clockgen_squarer.spice at slow and tt, 4.2 GHz, on a scratch copy |
| reference | committed design, clk at 1.8 GHz | slow one-hot, q period 6.00, high 0.97 | benches/blocks/clockgen_squarer.spice at slow with flo 0.3 GHz |

The directions left are a flip-flop whose reset and enable devices sit outside the data stacks, a lighter q load, a clk duty closer to 50% at slow, and a divider that needs fewer gate delays per clk period (for example a Johnson counter of three flip-flops with the phases decoded, which halves the clock load).

## The same limit at tt with f_LO 0.8 GHz

band_gain is not met at f_LO 0.8 GHz (clk 4.8 GHz) at tt for the same reason: the ring's clk-to-q is about 130 ps at tt (measured at 4.2 GHz in benches/blocks/clockgen_in_top.spice, q rising, from clk at vdd/2 to q at vdd/2), which leaves too little of the 208 ps period for the next stage to capture. At 4.8 GHz the ring holds several tokens and the conversion gain falls to -0.07 dB. The attempts below ran benches/blocks/clockgen_in_top_08.spice (tt, 4.8 GHz) and benches/blocks/clockgen_in_top.spice (tt and fast, 4.2 GHz) on scratch copies of the clock generator.

| Attempt | What was changed | Figure | Run |
|---|---|---|---|
| 4 | Second and third flip-flop stages scaled together (MN2 and MN3 3.6u, MP3 2u, MN4 and MN5 2u, MP4 3u, output inverter 3u/2u, n1 stack 1.6u), correction inverters and dummies 1u/0.6u | fast 4.2 GHz one-hot (high 1.03); tt 4.2 and 4.8 GHz fail (period 2.00). A logic model of the correction reaches one-hot from all 512 states, so the failure is timing: the smaller q1n inverter misses its one-cycle path into the correction registers | clockgen_in_top at fast and tt, clockgen_in_top_08 at tt |
| 5 | A second inverter on each qb (phase tap) drives the phase driver and the correction, so q drives only the next stage; q1n back to 4u/2.4u; flip-flop sizes as committed | fast 4.2 GHz one-hot; tt 4.2 and 4.8 GHz fail (period 2.00) | same |
| 6 | Attempts 4 and 5 together | fast and tt 4.2 GHz one-hot (high 1.03 and 1.06); tt 4.8 GHz fails (period 2.00) | same |

None of these is committed. Attempt 6 is the nearest: it holds at tt and fast at 4.2 GHz but still misses 4.8 GHz, and its high time above one clk period makes adjacent phases overlap before the phase drivers.
| 7 | The always-on devices of the n1 stack (MNE and MNR1) widened to 3.6u, which does not load d | tt and fast 4.2 GHz one-hot; the next stage's n1 now falls 163 ps after the edge instead of 205 ps (benches/blocks/clockgen_in_top.spice with n1, n2 and qb probed); tt 4.8 GHz still fails | same |
| 8 | Attempt 7, with the correction inverters fed from qb through a small inverter and the q3 to q6 dummies moved onto qb, so each q drives only the next stage and its phase driver | tt and fast 4.2 GHz one-hot; at tt 4.8 GHz the ring itself now shifts (n1 of stage 2 falls 34 ps before the next edge), but q1n falls 190 ps after the edge and the correction registers miss it, so corr3 never moves | same, with corr3 and q1n probed at 4.8 GHz |
| 9 | Attempt 8 with that small inverter at 2u/1.2u | tt and fast 4.2 GHz one-hot; tt 4.8 GHz fails (q4 to q6 lose the token) | same |

Attempts 7 and 8 show where the time goes at tt: about 51 ps from clk to qb, 70 to 78 ps from qb to q and 41 to 75 ps from q to the next stage's n1, against a 208 ps period. The ring loop can be made to fit at 4.8 GHz at tt. The registered correction, which has the same one-period budget plus two inverters, then becomes the limit.

## The lean ring at 4.62 GHz at the slow corner

The clock path was rebuilt on 2026-12-20 (lean hf_tspc, plain one-hot shift on a gated clock). It divides at the slow corner from 3.0 to 4.4 GHz of clk from the real squarer, so the rows at f_LO 0.7 GHz run there, but it misses the 4.62 GHz (10 % over 4.2 GHz) that the slow corner needs for margin. Every run below is benches/blocks/clockgen_squarer.spice (real squarer, clock generator, core and match) at slow, judged by scripts/ring_check.tcl. The sizes are the gate's NOR input stage (MBP1 and MBP2, MBN1), its second stage (MSP, MSN) and its driver (MHP, MDP, MDN), in um.

| Attempt | What was changed | Figure | Run |
|---|---|---|---|
| 10 | The plan's gate: NAND of clk and the latched enable, 30u/22u driver | ring clock high 29 to 68 % of the period depending on the squarer's duty; the ring loses its token at 4.2 GHz | clockgen_squarer at slow, f_LO 0.7 GHz |
| 11 | Gated complement of clk through a header-switched driver; NOR 24/24/6, second stage 16/9, driver 100/50/22 | tt and fast divide; at slow the ring clock is high 68 % of the period and falls only to 0.17 V, and the ring loses its token at 4.2 GHz | same, f_LO 0.7 and 0.77 GHz |
| 12 | NOR 36/36/10, second stage 24/12, driver 120/60/28 (committed) | divides at 4.2 and 4.4 GHz; at 4.62 GHz clkb falls only to 0.16 V, the second stage never rises above 0.68 V and the gate never opens | same, f_LO 0.7, 0.733 and 0.77 GHz |
| 13 | Attempt 12 with MBN1 at 16 | ring clock high 31 % of the period at 4.2 GHz, token lost; the operating point failed at tt and fast | same, f_LO 0.7 and 0.77 GHz |
| 14 | Attempt 12 with MBN1 at 16 and MBP1, MBP2 at 44 | divides at 4.2 GHz (ring clock high 38 %); at 4.62 GHz one ring edge, then none | same |
| 15 | The latch and the third synchroniser stage on a 6u/3u inverter from drv, so the NOR drives the second stage alone (commit 7addff3) | divides at 4.4 GHz; at 4.62 GHz the gate still never opens; fast_cold at 5.0 GHz now divides | same, f_LO 0.733 and 0.77 GHz, and fast_cold at 0.833 GHz |
| 16 | First stage a plain inverter (24/12), second stage a NAND with pdb (24, 20/20 in series), clkb from a side NOR of clk and pd (6/6/2, then 8/8/4), latch closing on clk | at 4.62 GHz clkb from the 2u NOR falls only to 0.40 V; with 8/8/4 clk is high 40.4 % with a 0.97 V peak, drv 27.5 % with a 0.90 V peak, and the ring gets two edges | same, f_LO 0.77 and 0.8 GHz |
| 17 | Attempt 16 with the first stage at 14/7, 12/12, 16/16 or 12/16 and the second stage from 20 to 48 | ring clock from 15 to 59 % high time for changes of 4 to 6 um; none divides at 4.62 GHz, two of the three run at 4.4 GHz fail, and two fail at tt and 5.3 GHz | same, f_LO 0.733, 0.77 and 0.8 GHz, tt at 0.883 GHz |
| 18 | Squarer probed at 4.62 GHz; its clock driver MP3/MN3 from 56u/20u to 40u/14u | out1 high 48 %, out2 57.5 % (0.17 to 0.97 V), clk 41 % (0.98 V peak); with 40u/14u clk is high 45.9 % with full swing | same, f_LO 0.77 GHz, in, out1 and out2 probed |
| 19 | Five stages, a small NOR (8/8/3, then 14/14/3) tapering to 36/18 before the driver | before rebalancing the gate never opens at slow (c3 peaks at 0.80 V); after it divides at 4.2 GHz, and at 4.62 GHz c3 falls only to 0.28 V and drv peaks at 0.39 V | same, f_LO 0.7 and 0.77 GHz |
| 20 | The ring alone on an ideal clock (pulse source, phase drivers, core and match as loads) | with the phase driver of commit f419fb3 (11.2 um on q) it divides at 4.4 GHz and fails at 4.62 GHz; with the earlier driver (4.45 um) it divides at 4.62 and fails at 4.8 GHz; with each driver on a tap of two inverters (0.8/0.4, 2/1.6) it divides at 4.8 and fails at 5.0 GHz. With the taps at 4.62 GHz it divides from 46 to 54 % high time with 50 ps edges, and fails at 50 % with 60 ps edges | scratch deck at slow, 50 % high and 50 ps edges unless stated |
| 21 | Attempt 15 with the 40u/14u squarer driver, first with MSP at 30 and the latch at 2u/1u, then at its own sizes with the taps | with MSP at 30 the ring clock is high 41 % at 4.4 GHz and the ring fails there; with the taps it divides at 4.4 GHz, and at 4.62 GHz the gate opens, the ring clock is high 59.4 % and the token is lost at stage 4 | clockgen_squarer at slow, f_LO 0.733 and 0.77 GHz |
| 22 | Two stages, so that the ring clock follows clk instead of its complement (inverter 24/12 into the driver), with the 40u/14u squarer driver, before the taps; inverter at 36/10, 40/8, 20/14, 16/16 | 24/12 divides at 4.4 GHz (ring clock high 47.4 %) and fails at 4.62 GHz (40 %, two tokens); the other sizings fail at 4.4 or 4.62 GHz, with the ring clock up to 78 % high at 16/16 | same, f_LO 0.733, 0.77 and 0.8 GHz |
| 23 | First stage a plain inverter (24/10, 20/16, 22/14, then 22/12), second stage a NAND with pdb (32, 24/24 in series), latch and third synchroniser stage on an inverter from drv, with the taps and the 40u/14u squarer driver | at 24/10 and 20/16 the ring clock is high 62 and 36 % at 4.62 GHz and fails; at 22/12 slow divides at 4.4 and 4.62 GHz (ring clock high 50.0 %) and fails at 4.8 GHz; slow_hot and slow_bcs fail at 4.62 GHz; fast_cold fails at 5.0 GHz with two tokens: the enable path through two inverters and the 120u header gate took longer than the high half of drv, the header turned on while drv was low, and the first pulse was 45 ps wide | same at slow, slow_hot, slow_bcs, tt, fast and fast_cold |
| 24 | Attempt 23 with the footer switched by the latched enable instead of pdb, the header on pd, the latch closing on clk | the gate never opens at any corner: drv is held high while the gate is closed, so clkb from drv stops and run never rises | same, slow, tt, fast and fast_cold |
| 25 | Attempt 24 with clkb from a NOR of clk and pd (8/8/4) | slow divides at 4.4 and 4.62 GHz and fails at 4.8 GHz; slow_hot and slow_bcs divide at 4.4 GHz and fail at 4.62 GHz; tt, fast and fast_cold divide at 5.0 and 5.3 GHz; without the taps slow fails at 4.62 GHz | same at every corner, single points |
| 26 | Attempt 25 with the NOR at 6/6/3 (commit 6c46247) | ring clock high 54.3 % at slow and 4.62 GHz (56.3 % with 8/8/4); the sweep is in the table of the clock path document | same, and `make clock-sweep` |
| 27 | The taps' second inverter from 2u/1.6u to 2.2u/1.4u (commit 7666df3) | phase gap at tt, slow and fast from 29.5, 102.7 and 20.5 ps to 16.3, 70.6 and 11.4 ps (14.1 ps at tt without taps); with 2u/1.6u the conversion gain at tt and f_LO 0.7 GHz was 9.40 dB and at slow and 85 C 2.76 dB | phases and conversion through signoff sim on 6c46247, benches/phases.spice as a block testbench with scratch copies of the taps |
| 28 | Merge with the three-stage phase driver (2u/1u input inverter, no taps) on the drawn core, squarer driver at 40u/14u | slow divides at 4.62 GHz and fails at 4.8 GHz; slow_hot and slow_bcs fail at 4.62 GHz; fast_cold divides at 5.0 GHz; but conversion gain at slow and 85 C is 2.67 dB, below the specification's 3 dB | clockgen_squarer at slow, slow_hot, slow_bcs and fast_cold; `signoff sim` of conversion at slow, commit c89c17e |
| 29 | Attempt 28 with the squarer driver at 48u/17u | slow fails at 4.62 GHz and slow_hot at 4.4 GHz | clockgen_squarer, a copy of commit c89c17e |
| 30 | Attempt 28 with the squarer driver back at 56u/20u (committed) | conversion gain at slow and 85 C 3.77 dB; slow divides at 4.4 GHz and fails at 4.62 GHz; slow_hot and slow_bcs divide at 4.2 GHz; fast_cold divides at 5.0 and 6.0 GHz | `signoff sim` of conversion at slow, commit 3136ad7; clockgen_squarer point runs on commit cb47057 |

Attempts 12 to 14 are three sizings of one stage, so sizing stopped there. The mechanism is the NOR stage at ss: its two series PMOS devices and its 10u pull-down drive the second stage, the latch and the third synchroniser stage, about 50 um of gate, and at 4.62 GHz neither edge completes inside a half period. The next step is a topology change: the gate's input stage as a plain inverter with the power-down hold moved to the third synchroniser stage, or the gating moved into the squarer's last stage so that the ring clock needs no stage of its own.

Attempts 15 to 26 changed the topology. Attempt 20 showed that the ring itself, with each phase driver on its q, could not divide at 4.62 GHz even on an ideal clock, so the taps are needed whatever the gate does. Attempt 18 showed that the squarer's clk was already down to 41 % high time at 4.62 GHz. The committed circuit (attempt 26) has the taps, the 40u/14u squarer driver, a plain inverter as the gate's first stage and the enable on the second stage's footer. It divides at slow up to 4.62 GHz and at fast_cold at every clk from 3.0 to 6.0 GHz. slow_hot and slow_bcs stop at 4.4 GHz, and no ss corner reaches 4.8 GHz.

Attempts 28 to 30 trade the slow-corner margin against the conversion gain at slow and 85 C through the squarer's clock driver. The gain is a row of the specification, so the committed circuit keeps the driver at 56u/20u and the 4.62 GHz requirement at slow stays open in the pending list.
