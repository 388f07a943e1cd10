# Mismatch

The bench model_mismatch draws one fixed-seed sample of the kit's mismatch models and simulates the analog top (hamlet_fold_analog) under it: squarer, clock generator, core, supply filter, transconductors, load and bias, every leaf cell as transistors. From that one run it takes each phase's falling-edge timing with the share of each clock stage, each path's capacitance and each transconductor's transconductance. signoff runs it once for every sample and corner, and its four stretch rows (phase_skew, phase_duty, capacitor_mismatch, transconductor_mismatch) take the sigma over 12 samples at tt, slow and fast. The same run gives each switch's on-resistance from its conductance at the peak of its gate and each pair's tail current. Block runs (benches/model_params.tcl) give the switch threshold, the match's two-port and the load, which are common to the six paths. The bench then runs the real-number model's time-domain form under the sample's own gate edges, path capacitances, switches, transconductances and tails. The model's image at 14 f_LO + IF below the wanted tone is hr14_db, the figure of harmonic_rejection_14, and the tones at 13 and 17 f_LO + IF give hr13_db and hr17_db, which no row judges (doc/model.md, section Mismatch samples).

## Running it

You run one corner with

    signoff sim signoff/hamlet_fold.toml model_mismatch --corner tt --samples 12 --out build/signoff/mm_tt

and read the falling-edge budget from the run folders with

    tclsh scripts/mismatch_budget.tcl build/signoff/mm_tt/spec/model_mismatch

The command is benches/model_mismatch.tcl. It writes the deck benches/model_mismatch.spice behind the sample's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice in the run folder and exits non-zero when ngspice reports an error, when the transient stops early, or when any edge or value is missing. The deck runs without mismatch as a block bench too (`tclsh scripts/blocksim.tcl tt benches/model_mismatch.spice`), which shows the systematic skew of the nominal circuit (below 0.2 ps at tt and slow).

## One run

| Time | What happens |
|---|---|
| 0 to 0.5 ns | power-down; 100 µA into every path node from 60 to 200 ps and out again by 360 ps, switches off |
| 0.4 ns | the run stops and reads the transconductance of every pair device, then resumes |
| 0.5 ns | pd released; squarer starts |
| 3 ns | cnt_rst_n released; the ring starts after the synchroniser, 1.2 ns later at tt and 2.3 to 3.7 ns later at slow |
| last two LO periods (8.7 to 11.6 ns at 0.7 GHz) | edges measured |

Each phase's falling edge is traced back through the chain: ph falls (at 0.3 vdd, where the switch turns off) after phb rises, which follows the fall of q, which follows the rising edge of clk_ring (all at vdd/2). The three differences are the stage delays of the ring flip-flop, the phase driver and the last buffer, and their sum is the phase's falling-edge delay from its clk_ring edge. clk_ring's edges repeat to about 0.02 ps, so the spread of these delays over the six phases is the skew of the falling edges against their ideal places, T_LO/6 apart. Each delay is the mean over the two LO periods.

The path capacitance is the charge put in by 205 ps over the path voltage at that time. All six paths get the same charge at once, so each transconductor sees it as common mode, as it sees the tone at 14 f_LO + IF. The transconductance of a transconductor is the mean gm of its two pair devices at the power-down operating point, where the tails are on and the paths sit at 0 V.

## Figures

signoff's sigma statistic takes one value per sample, so skew_ps and duty_pct are pair contrasts: the sum over n = 1 to 3 of (x(n+3) − x(n)), divided by √6. With independent phases such a contrast has the sigma of one phase's own error, a delay shared by all six phases cancels, and a fixed skew of the nominal circuit only moves its mean. cap_pct is the same sum divided by √3, so it has the sigma of (C(n+3) − C(n))/C for one pair, and gm_pct is gm_a against the mean of the three, scaled by √1.5 to the sigma of one transconductor.

| Figure | Unit | Meaning |
|---|---|---|
| skew_ps | ps | pair contrast of the falling-edge delays (row phase_skew) |
| duty_pct | % | pair contrast of the high times at 0.3 vdd, in percent of T_LO (row phase_duty) |
| cap_pct | % | pair contrast of the path capacitances, scaled to one pair (row capacitor_mismatch) |
| gm_pct | % | gm_a against the mean of the three (row transconductor_mismatch) |
| ff_ps, driver_ps, buffer_ps | ps | pair contrast of each stage's delay |
| skew1_ps to skew6_ps | ps | each phase's falling-edge delay less the mean of the six |
| high1_pct to high6_pct | % | each phase's high time at 0.3 vdd, in percent of T_LO |
| cap1_ff to cap6_ff | fF | each path's capacitance |
| gm_a_ms, gm_b_ms, gm_c_ms | mS | each transconductor's transconductance |

The run takes a 2.5 ps maximum step, as the other steady-state benches do. Sample 1 at tt with a 1 ps step moved every per-phase skew by at most 0.005 ps and skew_ps from −0.934 to −0.938 ps, for twice the CPU (58 s against 30 s).

The per-phase figures are for the model. Each run also leaves stages.txt in its folder with every phase's stage delays, and scripts/mismatch_budget.tcl pools them over the samples: each sample's six values less their mean, each phase's mean over the samples removed, scaled by 6/5 for the mean taken out. The pooled sigma rests on 55 degrees of freedom where the row figure rests on 11, so the budget below uses it.

## How the kit draws mismatch

The header of a sample loads the kit's mismatch sections (mos_tt_mismatch and the like) and sets `.option seed=N`. Every instance of sg13_lv_nmos and sg13_lv_pmos then draws its own threshold offset and mobility factor, with sigma 3.9 mV and 0.5 % (NMOS) or 2.2 mV and 0.33 % (PMOS) over the square root of W·L·m in µm², and its own width and length offsets of 4 nm and 2 nm, which do not scale with size. Each cap_cmim draws a 1 % area error over the square root of its area in µm², so an 8.16 µm unit has 0.12 % and a pair of four-unit paths differs by 0.09 %. Copies made with m share one draw, and so do all fingers of one instance.

On this machine a scratch deck of two identical NMOS pairs in a subcircuit and two cap_cmim gave four different drain currents and two different capacitances with seed 1, other values with seed 2, and the same values again with seed 1. Two sign-off runs of the 12 samples at tt, one before and one after the bench was committed, printed the same figures, and every sample differed from the others.

The length offset matters at L = 0.13 µm, where 2 nm is 1.5 % of the channel whatever its width. At tt, 12 scratch samples with only the threshold and mobility terms gave a falling-edge sigma of 1.23 ps (flip-flop 0.83, driver 0.44, buffer 0.52 ps), and 12 with only the width and length terms gave 2.01 ps (0.87, 1.09 and 0.53 ps). Widening a stage therefore leaves the length term as it is. A longer channel, or the stage split into more instances, would shrink it.

## Matched devices

Every device that must match another has its own instance, and none uses m. The cells were not changed.

| Group | Instances |
|---|---|
| switches, one per path | XMS1 to XMS6 in hf_core |
| last buffers, one per phase | XMP1 to XMP6 and XMN1 to XMN6 in hf_core |
| path capacitors, four units per path | XC1a to XC6d in hf_core |
| pair devices | XM1 and XM2 in each of the three hf_gm instances |
| tails | XMT in each hf_gm instance |
| ring flip-flops and phase drivers | xring1 to xring6 and xdrv1 to xdrv6 in hf_clockgen, each a whole hf_tspc (hf_tspc_set for stage 1) or hf_phase_driver |

## Falling-edge budget

Finding R2 of the design review sets the falling-edge timing sigma at 0.85 ps at every corner. Because skew_ps is taken at the falling edge, which sets the sample, it already is that timing, and the duty error does not add to it. The duty figure mostly carries the rising edge, whose error turns H_-14 about seven times less per picosecond.

The runs are model_mismatch at f_LO 0.7 GHz with 12 samples (seeds 1 to 12) at each corner, on commit 39e8ad4, out folders build/signoff/mm_tt, mm_slow and mm_fast.

| Corner | Samples | Falling edge | Rising edge | Duty | Ring flip-flop | Phase driver | Last buffer |
|---|---|---|---|---|---|---|---|
| tt | 12 | 1.94 ps | 2.32 ps | 0.21 % | 1.13 ps | 1.00 ps | 0.94 ps |
| slow | 11 | 5.67 ps | 5.98 ps | 0.78 % | 1.50 ps | 1.80 ps | 3.56 ps |
| fast | 12 | 1.48 ps | 1.57 ps | 0.14 % | 0.87 ps | 0.81 ps | 0.68 ps |

The stage shares add in quadrature once the correlation of the driver and buffer delays is counted (0.54 at tt), which comes from a slow phb edge that also slows the buffer.

The row figures from the same runs (sigma of 12 pair contrasts):

| Row | tt | slow | fast |
|---|---|---|---|
| phase_skew | 1.31 ps | not measured | 0.91 ps |
| phase_duty | 0.200 % | not measured | 0.146 % |
| capacitor_mismatch | 0.236 % | not measured | 0.245 % |
| transconductor_mismatch | 0.775 % | not measured | 0.684 % |

The budget misses at every corner, by 2.3 times at tt, 1.7 times at fast and 6.7 times at slow.

At tt and fast no stage dominates: the ring flip-flop, the phase driver and the last buffer each give about 1 ps, so sizing one of them cannot meet 0.85 ps, and wider devices leave the kit's length term as it is. The other way that finding R2 names is to retime the falling edges so that one shared clock edge sets them through as few devices as possible. No change to the clock path was made here.

At slow the last buffer dominates with 3.6 ps, and the cause is the pulse shape. The phase driver's slow rising edge (the 67 ps gap of the nominal circuit) leaves ph short of full swing: in sample 2 ph1 peaks at 0.67 V and ph6 at 0.75 V of 1.08 V, while the nominal circuit reaches 1.03 V. A phase that falls from a lower peak crosses 0.3 vdd early, so the falling edge inherits the rising edge's mismatch. Any fix of the gap at slow changes this figure.

In sample 1 at slow the ring lost its token, so that run printed nothing and the four rows have no value at slow. doc/notes/ring-token-lost-under-mismatch-at-slow.md describes it.

## Cost

Analysis CPU per sample, from the ngspice logs of the runs above: 25 to 38 s at tt (mean 30 s), 23 to 33 s at slow (mean 27 s), 34 to 41 s at fast (mean 37 s). The 36 samples take 19 CPU minutes, about 3 minutes of wall time on 8 cores. With three runs at a time on a shared machine, each corner took 2.0 to 2.6 minutes of wall time. One run is 11.6 ns of the analog top, about 4800 time points.

## Not done

- Only f_LO 0.7 GHz was run.
- The skew of the drawn core (gradients across the layout) is not in any sample, because the schematic carries no placement.

## On the committed circuit

The CI run on a clean clone of commit cb47057 (three-stage phase driver, new ring clock gate, drawn core) gave these figures, pooled as above with scripts/mismatch_budget.tcl over the 12 samples of each corner. Every sample at slow ran.

| Corner | Falling edge | Rising edge | Duty | Ring flip-flop | Phase driver | Last buffer |
|---|---|---|---|---|---|---|
| tt | 2.95 ps | 3.08 ps | 0.27 % | 1.25 ps | 2.25 ps | 0.40 ps |
| slow | 6.18 ps | 7.10 ps | 0.81 % | 1.44 ps | 4.87 ps | 1.31 ps |
| fast | 2.18 ps | 2.11 ps | 0.19 % | 0.95 ps | 1.69 ps | 0.26 ps |

The row figures at tt (sigma of the 12 pair contrasts) are 2.25 ps for phase_skew, 0.286 % for phase_duty, 0.241 % for capacitor_mismatch and 0.621 % for transconductor_mismatch. The budget of finding R2 (0.85 ps) is missed at every corner, and the phase driver now takes most of it (note "Falling-edge timing over the budget of finding R2").


## On the shared sampling edges

The CI run on a clean clone of commit 8187e5f is the first on the shared sampling edges with the self-biased ring gate. Each sample prints the pair contrast (skew_ps), the difference of the falling edges of phase n and phase n+3 less half the LO period, which is all the timing that reaches the image, with the share of each stage on the path: the divide-by-3 flip-flop (ff_ps), the edge driver (driver_ps) and the last stage (last_ps). The flip-flop and the edge driver are common to the pair, so their shares are small by construction. Over the 12 samples of each corner:

| Corner | Pair contrast, sigma | Flip-flop, rms | Edge driver, rms | Last stage, rms | Duty, sigma | hr14_db | hr13_db | hr17_db |
|---|---|---|---|---|---|---|---|---|
| tt | 0.15 ps | 0.006 ps | 0.070 ps | 0.17 ps | 0.028 % | 41.2 to 58.5 dB | 12.1 to 28.1 dB | 12.1 to 27.9 dB |
| slow | 0.25 ps | 0.011 ps | 0.12 ps | 0.28 ps | 0.044 % | 35.5 to 57.9 dB | 10.4 to 22.4 dB | 12.6 to 22.2 dB |
| fast | 0.12 ps | 0.003 ps | 0.056 ps | 0.13 ps | 0.024 % | 42.8 to 60.3 dB | 13.6 to 33.4 dB | 13.4 to 35.5 dB |

The budget of finding R2 (0.85 ps) holds at every corner, and harmonic_rejection_14 holds in all 36 samples. The timing between pairs, which sets the tones at 13 and 17 f_LO + IF, is not shared, so those tones stay 10 to 35 dB down. No row judges them.

With the ring gate's earlier ratioed first stage (CI run of commit 9d98c54), two slow samples gave no figure and one gave 21.3 dB, because the ring clock's high time spread from 40 to 80 % under mismatch (note "Ring clock duty under mismatch at the slow corner").

The bench takes its edges 6 LO periods after the release (about 14 ns in) since commit 9d98c54, rather than 12, to keep CI inside its time. In the slow samples of commit c60a151, read from the same waveforms, the pair contrast 14 ns in was within 0.07 ps of that 20 ns in, and 11.6 ns in it was up to 0.5 ps off.
