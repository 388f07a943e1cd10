# Wake-up sequencer

The sequencer (rtl/hf_sequencer.sv) releases the macro from power-down. It runs on seq_clk, which the prescaler divides from clk, and pd resets it asynchronously. From a settled power-down the prescaler divides clk by 8. After a power-up at the slow corner its first stage can divide by 3 instead, which slows seq_clk and delays ready. After pd falls it synchronises the release over two seq_clk cycles, raises bias_en, counts 16 settling cycles and then sets its done flop. Every output is decoded from done, so no power-up state of its six flops can stop seq_clk while the bias or the counter is still held off.

| Port | Direction | Function |
|---|---|---|
| seq_clk | input | clk/8, 450 to 600 MHz, from a settled power-down; slower after a power-up at the slow corner |
| pd | input | power-down, asynchronous, resets every flop |
| bias_en | output | bias and tails on, high from two edges after the release and whenever done is set |
| cnt_rst_n | output | releases the ring counter, equal to done |
| pre_en | output | prescaler enable, the inverse of done |
| ready | output | wake-up finished, equal to done |

| Flop | Function |
|---|---|
| first | first stage of the release synchroniser, then the inverted least significant bit of the settling count |
| armed | second stage of the synchroniser |
| count[2:0] | settling count, one step every second edge |
| done | set after the count, held until pd |

`make sequencer` maps the RTL to kit cells and writes spice/hf_sequencer.spice for the transistor benches.

## Checking the logic

tests/sequencer_tb.sv is a self-checking Icarus testbench. Its clock model stops seq_clk one rising edge after pre_en falls, as the real prescaler does. It runs these cases in order:

1. Reset from unknown flops: pd rises with every flop unknown, and each output must be known and at its reset value.
2. Wake-up from reset: bias_en must rise at the second edge, and ready, cnt_rst_n and the fall of pre_en must all come at edge 18.
3. pd asserted with seq_clk stopped after done, and again halfway through the count: the outputs must return to their reset values at once.
4. A second wake-up after the interrupted count.
5. Start from every one of the 64 states of the six flops with pd low, as a supply ramp can leave them: each state must reach done within 19 edges with bias_en, cnt_rst_n and ready high, and seq_clk must not stop before bias_en and cnt_rst_n are high.

A watcher counts every unknown output and every stop of seq_clk with an output still held off, at any time in the run. The reset checks also count each unknown output directly.

You run it with `make sequencer_test` (also part of `make test`), or as the sign-off bench `sequencer`:

    signoff sim signoff/hamlet_fold.toml sequencer --out build/signoff/seq1

benches/sequencer.tcl compiles the testbench and the RTL in the run folder and prints `failures` (failed checks) and `unknown_outputs`. It exits with an error and prints no figure if Icarus is missing, the compile fails, or the run ends without its count lines (a time-out, for example).

| Figure | Value | Row |
|---|---|---|
| failures | 0 of 420 checks | sequencer_bench, at most 0 |
| unknown_outputs | 0 | sequencer_reset, at most 0 |

Both figures come from the bench `sequencer` at commit 1bd4eb8. Its run took 1.1 s of wall time and 1.7 s of CPU (user and system).

### Planted fault

tests/faults/logic_bias_from_armed.patch decodes bias_en from armed alone. Every wake-up from pd still passes, because armed is set before done. The 16 start states with done set and armed clear stop seq_clk with the bias off, and each fails both the bias_en check and the seq_clk check of case 5, so the bench prints `failures = 33`. The fault's build (`make all`) runs cleanly on the patched copy and maps the RTL to 6 flip-flops.

## Layout through the stock flow

flow/run.sh takes the RTL through the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2 ($FLOW_HOME/Makefile with flow/config.mk), from synthesis to the final GDS. flow/density_fill.py then adds Activ, GatPoly and Metal1 to Metal5 filler to 6_final.gds, and the flow's own KLayout DRC (`make drc`) checks the filled GDS. It works in $SIGNOFF_DIR, or in build/flow when you run it by hand:

    NUM_CORES=2 sh flow/run.sh

The core is 70 um square in a 110 um die, far more than 29 cells need, because the platform's power grid fails with a core narrower than about 55 um. The 20 um ring between core and die edge carries most of the density filler. The settings below follow the platform's known traps.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell slow 1.08 V 125 C, fast 1.32 V -40 C | |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | |
| set_max_fanout | 8 | Liberty's limit, which binds the clock tree too |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | |
| MAKE_TRACKS | 0.48 um across, 0.42 um up, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port delays are set again on the built tree before repair |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2, placed before detailed routing | no decap cells |
| USE_FILL | 1 | the flow's own metal fill, which clears TopMetal1 and TopMetal2 |

### Density fill

The platform's deck holds the global density rules of a whole chip, measured over the block's bounding box, and the 29 cells fill little of the 110 um die. flow/density_fill.py (KLayout's Python, $PYTHON_EXE) puts the kit's filler layers (datatype 22) into a cell hf_sequencer_density_fill of the top cell. It runs between `make gds` and `make drc`. The original GDS is kept as 6_final_unfilled.gds.

| Filler | Shape | Keep-out |
|---|---|---|
| Activ:filler with GatPoly:filler | 4.4 x 3.6 um Activ crossed by two 1.0 um GatPoly bars that overhang it by 0.3 um, on a 5 um grid | GatPoly 1.1 um from Activ, GatPoly, Cont, pSD, nSD:block, SalBlock, NWell and TRANS |
| Activ:filler alone | 1.8 um squares on a 2.6 um grid, in what is left | 0.42 um from Activ, 1.1 um from GatPoly and Cont, 1 um from NWell and TRANS |
| Metal1 to Metal5 filler | 4 um squares on a 5 um grid, then 2 um and 1 um squares in what is left | 0.6 um from the layer's own shapes, pins and filler |

Every shape keeps 0.5 um from the die edge. A smaller pass runs only while the layer is below 42% of the die, so Metal2 to Metal5 take the 4 um squares alone. The keep-outs follow the filler rules of the kit's full deck (sg13g2_maximal.lydrc), and the kit filler's wider ones for Activ next to GatPoly, Cont and NWell. The script removes an earlier hf_sequencer_density_fill cell first, so a rerun on a filled GDS gives the same layout.

Note that `make drc` remakes 6_final.gds from the DEF each time, because the merge step depends on the phony check-klayout. flow/run.sh therefore calls it with `-o` on 6_final.gds, so that make takes the filled file as it stands.

| Layer | Density over the die | Deck's range |
|---|---|---|
| Activ | 38.7% | 35 to 55% |
| GatPoly | 23.4% | at least 15% |
| Metal1 | 37.7% | 35 to 60% |
| Metal2 | 42.1% | 35 to 60% |
| Metal3 | 44.8% | 35 to 60% |
| Metal4 | 45.7% | 35 to 60% |
| Metal5 | 43.9% | 35 to 60% |
| TopMetal1 | 28.8% | 25 to 70% |
| TopMetal2 | 29.9% | 25 to 70% |

The filler is drawn in the GDS only, so 6_final.odb and 6_final.spef do not hold it, and the slack below leaves out its coupling to the routes.

### Constraints and figures

flow/hf_sequencer.sdc constrains seq_clk at 800 MHz (1.25 ns), a third above the 600 MHz that seq_clk reaches at f_LO 0.8 GHz. It sets 5% derates, early and late, a clock uncertainty of 0.1 ns for setup and 0.05 ns for hold, output delays of a fifth of the period from the mean clock arrival, and a driver of sg13g2_buf_4 on every input. pd is asynchronous, so its path to the flops' resets keeps a one-period bound without clock latency and has no hold or removal check.

flow/figures.tcl reads the figures. Violations are the sum of three counts:

- the detailed router's violations (5_2_route.log, checked against 5_route_drc.rpt),
- the antenna pin violations of check_antennas after routing (5_2_route.log),
- the errors of the platform's KLayout deck sg13g2_minimal.lydrc on the final GDS (6_drc_count.rpt, checked against 6_drc.log).

Slack is timed by OpenSTA in openroad on 6_final.odb with the flow's extracted 6_final.spef, one session for each corner with only that corner's Liberty loaded and the committed SDC read on the built tree. The SPEF comes from the platform's one set of extraction rules, so both corners see the same parasitics.

| Figure | Value | Row |
|---|---|---|
| routing violations | 0 | |
| antenna violations | 0 | |
| KLayout DRC errors | 0 | |
| violations | 0 | sequencer_route, at most 0, met |
| setup slack, slow | 0.084 ns | |
| setup slack, fast | 0.570 ns | |
| hold slack, slow | 0.357 ns | |
| hold slack, fast | 0.121 ns | |
| setup_slack_ns | 0.0836 ns (slow) | sequencer_setup, at least 0, met |
| hold_slack_ns | 0.1212 ns (fast) | sequencer_hold, at least 0, met |
| cells | 29 without fill (6 flip-flops, 3 clock buffers, 7 repair buffers, 13 gates) | |
| cell area | 523 um2 | |

The figures come from `signoff sim signoff/hamlet_fold.toml flow --out build/signoff/dens3` at commit 7b377d2 with NUM_CORES=3. Its run took 74 s of wall time and 88 s of CPU (67 s user, 21 s system). The worst setup path runs from armed through the count's carry to count[2]. The densities in the table above come from the same run.

Before the fill (commit 1bd4eb8) the deck found 13 errors, every one a global density rule: Activ (AFil.g/g1, AFil.g2/g3), GatPoly (GFil.g) and Metal1 to Metal5 (M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k). See doc/notes/sequencer-flow-density-rules.md and doc/attempts/sequencer-route-density.md.

The kit's full deck, sg13g2_maximal.lydrc with its filler, density, off-grid, latch-up and recommended rules on, was also run by hand on the filled GDS of dens3 (`klayout -b -zz -rd in_gds=... -r sg13g2_maximal.lydrc`, in build/dens_try). It found 0 errors, against the same 13 density errors as the row on an unfilled GDS of the same flow settings (flow/run.sh run by hand in build/flowdev before the fill was added). That deck is not part of the row.

![Routed sequencer](sequencer_layout.png)

The picture is the flow's own final_routing image, written by `make finish` in flow/run.sh at commit 1bd4eb8. It shows the routed block without the density filler, which the flow's DRC checks.

![Filled sequencer GDS](sequencer_fill.png)

This picture shows the filled 6_final.gds of the run dens3 (commit 7b377d2), drawn layers solid and filler hatched. It was rendered with `$PYTHON_EXE flow/render_layout.py 6_final.gds doc/sequencer_fill.png`.
