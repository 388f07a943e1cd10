# Ring counter at the slow corner

The ring counter does not divide by 6 at the slow corner (ss, 1.08 V, -40 C) with clk at 4.2 GHz from the squarer. It runs correctly at tt with the same clock. No sizing change tried so far fixes it, so the committed hf_tspc and hf_clockgen sizes are unchanged.

## Cause

The flip-flop output is too slow for its load. At slow, q1 takes about 150 ps from the rising clk edge to vdd/2 and about 100 ps more to settle. The node q1 carries about 15 um of gate (the next stage's input at 4 um, the phase driver at 4.4 um and the q1n inverter at 6.4 um), and it is driven by a 2u/1.6u inverter from qb, which itself is pulled down through two 1.2u series devices. The stages 3 to 6 carry the same load through their dummy inverters.

Because q1 arrives late, the next stage's MP2 is still charging n1 when d rises, and n1 of ring stage 2 is still near vdd at the following rising edge. Its n2 then discharges part way, the stage misses the token, and the correction reinserts one every two or three cycles. The clk waveform makes this worse. At slow its high phase is 134 ps of the 238 ps period, so the low phase, in which n1 and n2 must recover, is only 104 ps, and its 10-90% edges are about 60 ps.

## Runs

Every run below uses the LO from the 50 ohm source at 4.2 GHz and the real squarer. The checker reports each q's period and high time in clk periods, and one-hot divide by 6 shows 6.00 and about 0.93.

| Change | Corner | Result |
|---|---|---|
| none (committed sizes) | tt | q1 to q6 period 6.00, high 0.93 |
| none (committed sizes) | slow | q1 period 2.96, q4 to q6 never rise |
| MN1, MNE and MNR1 at 2u, MN4 and MN5 at 2.4u, MP4 at 3u, output inverter 4u/2.4u | tt | period 6.00, high 1.13 (adjacent phases overlap) |
| same | slow | fails, n2 precharges to only 0.6 V through MP3 (1.4u) in the low phase |
| same, MP3 at 3.5u | slow | fails, qb dips to 0.44 V at the rising edge because MN4 and MN5 now discharge qb as fast as n2 falls |
| committed sizes, MP3 at 2.8u | slow | fails |
| committed sizes, MP3 at 2.8u, output inverter 3u/2u | slow | fails |
| squarer MP2/MN2 at 24u/12u and MP3/MN3 at 72u/36u | slow | clk edges 53 ps (61 ps before), high phase unchanged at 134 ps, ring fails with the committed flip-flop and with MP3 at 2.8u |
| none, clk at 3.9 GHz (clockgen_squarer) | slow | q1 toggles with period 2.00, q2 to q6 never rise |
| none, clk at 3.6 GHz (clockgen_squarer and the analog top) | slow | q1 toggles with period 2.00, q2 to q6 never rise |
| none, clockgen_squarer at 4.2 GHz | tt | period 6.00, high 0.92 to 0.94, clock path 4.20 mW |

With the larger flip-flop sizes the transient operating point of the whole analog top did not converge at slow. The testbench benches/blocks/clockgen_squarer.spice therefore drives hf_clockgen from hf_squarer alone, with the core's last phase buffers and switch gates as the phb load, and its operating point converges for every sizing above.

## Open direction

Note that the committed design also fails at slow with clk at 3.6 GHz, where ring stage 2 never takes the token from q1 at all. A plain speed limit would not do that, so the capture of q1 by ring stage 2 at slow must be examined at a low clk rate (n1, n2 and qb2 against clk) before any further sizing.


Upsizing inside the flip-flop trades one race for another, as the table shows. The remaining options are to take load off q (the q1n and q2n inverters and the matching dummies at 6.4 um each), to move the squarer's clk duty at slow back toward 50% so that the low phase is not the short one, and to take the synchroniser and the prescaler's first stage off the full-size flip-flop so that the clk edges get faster for the same squarer.

The clock generator described here, and the block testbenches named here other than clockgen_squarer, were replaced by the lean ring on its own gated clock. The note "Ring and its clock at the slow corner" covers the new design.
