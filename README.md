# hamlet-fold

hamlet-fold is a hard receiver macro in IHP SG13G2 at 1.2 V. It is a mixer-first front end that converts 9 to 12 GHz straight to baseband on the 15th harmonic of a 0.6 to 0.8 GHz six-phase clock. Six NMOS switches sample the matched RF node onto six MIM capacitors, one phase each. Three PMOS-input transconductors subtract path n+3 from path n, so only harmonics at odd multiples of three survive, and the 15th does the conversion. The technique follows "A 25-39 GHz Mixer First Receiver Employing Direct Down-Conversion of the 15th Harmonic of Clocking Frequency" (IIT Madras, 2019), sections 3.2 and 4.

```
 rf_in ─[tapped coil]─[L-match]─ sw ─┬─ S1 ─ bb1 ─ C1       bb1 ─(+)gm_a(−)─ bb4 ─┐
 (50 Ω)                              ├─ S2 ─ bb2 ─ C2       bb3 ─(+)gm_b(−)─ bb6 ─┼─ load ─ out_p, out_n
                                     ├─ ...                 bb5 ─(+)gm_c(−)─ bb2 ─┘
                                     └─ S6 ─ bb6 ─ C6
 lo_in ─ C ─ squarer ─ clk (6 f_LO) ─┬─ TSPC ring ÷6 ─ non-overlap drivers ─ last buffers ─ ph1..ph6
 (50 Ω)     (gated by pd)            └─ TSPC prescaler ÷8 ─ seq_clk ─ sequencer ─ bias_en, cnt_rst_n, ready
 ibias ─ bias mirror (power-down switches) ─ three tail currents
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF, 9 to 12 GHz, 50 Ω port |
| lo_in | input | sinusoid at 6 f_LO (3.6 to 4.8 GHz) from a 50 Ω source, 0 dBm available |
| out_p, out_n | output | differential baseband, for a next stage of 0.3 pF from each side to vss and 20 kΩ between them |
| ibias | input | 50 µA bias reference, sunk by the macro. The reference may be off while pd is high, and must be settled 10 ns after pd falls |
| pd | input | power-down, active high, 1.2 V CMOS, asynchronous |
| ready | output | high once the wake-up sequence has released the counter |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V), one supply net for the whole macro |

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Yosys, Icarus Verilog and Tcl. The project's sign-off tool, `signoff`, must be on the path: it runs every bench at the corners of the specification and judges each figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

Run the conversion bench at the typical corner, which builds the netlists first:

    make conversion

Run the project's tests (measurement scripts and the sequencer's RTL testbench):

    make test

Both commands build what they need from source on a fresh machine: the leaf netlists from the xschem schematics, the sequencer's SPICE from its RTL, and the power-down bench's start file. `.ci/run` builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Layout of the sources

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics with symbols: hf_core, hf_squarer, hf_tspc, hf_phase_driver, hf_gm, hf_load, hf_bias |
| spice/ | the levels above: hf_clockgen, hamlet_fold_analog, hamlet_fold, and the generated hf_sequencer |
| rtl/ | the wake-up sequencer in SystemVerilog, and its synthesis rule |
| benches/ | the sign-off benches, and block testbenches in benches/blocks (`make block BENCH=... CORNER=tt`) |
| scripts/ | measurements, the block testbench runner, the sequencer's synthesis script |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design review, layout plan, CPU budget, design notes |

CPU_TABLE
