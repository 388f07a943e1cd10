# Clock generator, first cut

The ring is six hf_tspc stages with a registered correction. Stage 1 takes and(qb1, corr3) through the enable input of its own flip-flop, and three correction registers build corr3 = nor(q2..q5) one stage at a time, so no gate sits in the ring loop. Every stage resets to 0, and the first clk edge after rel rises loads 100000. The prescaler is three toggle stages, reset by pstop_n.

## Measured

| Bench | Corner, clk | Result |
|---|---|---|
| clockgen_run | fast, 3.6 GHz | one-hot in all 24 sampled cycles, q1 high 0.92 clk periods at vdd/2, q1 period 6.00, seq_clk 8.00 clk periods, 1.67 mW |
| clockgen_run | tt, 4.2 GHz, inv_8 clk driver | fails, 20 of 24 cycles not one-hot |
| clockgen_run | tt, 4.2 GHz, ideal clk (30 ps edges) | one-hot from the first token on |
| clockgen_run | slow, 4.8 GHz | fails, the ring fills with ones |
| clockgen_recovery | fast, 3.6 GHz | one-hot after 4 (000000), 5 (111111) and 5 (110000) clk cycles |
| clockgen_recovery | tt, 4.2 GHz | no recovery, because the ring does not run with the inv_8 driver |
| clockgen_powerdown | fast | 0.55 uA, every node within 0.1 mV of a rail at 10 ns |
| clockgen_powerdown | tt | 0.23 uA |

## Open problems

The plain ring of hf_tspc, with no correction, runs at 4.4 GHz at the slow corner with an ideal clock and fails at 4.8 GHz. In this process the fan-out-of-1 inverter delay is 44 ps at slow (27 ps at tt), and the loop holds four inverting stages, two of which must switch inside one clock phase. The 4.8 GHz slow target is therefore not met by this flip-flop, with or without correction.

The clk pin is heavy. Each flip-flop puts 7.8 um of gate on clk, and twelve flip-flops run on clk (about 94 um in all, plus 10 fF of wire). A kit sg13g2_inv_8 cannot give full-swing edges into it at 4.2 GHz at tt, so the squarer's last stage must be sized for this load or the clocked devices must shrink.

The correction registers load q1, so stage 1 carries the q1n inverter. Stages 3 to 6 carry matching dummy loads; the remaining skew has not been measured.

The clock generator described here, and the block testbenches named here other than clockgen_squarer, were replaced by the lean ring on its own gated clock. The note "Ring and its clock at the slow corner" covers the new design.
