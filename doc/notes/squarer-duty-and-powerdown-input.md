# Squarer clk duty at the slow corner and its input in power-down

The ring's TSPC flip-flops restore n1 in the low phase of clk, so clk may be high for at most 50 % of its period at the slow corner, and the target is 44 to 50 % at every corner. In power-down the LO keeps arriving through the coupling capacitor, so the squarer input must stay between the rails there. Both failed in the cell of commit 6b40392 and are fixed in commit b6398ff.

## Cause

**Duty.** The last two stages were grown to drive 90 fF of clock load, and the stage ratios (10/6, 16/8, 48/24) were balanced against that load. After the clock-path rebuild clk drives about a third of it. With the lighter load the same cell gives a high time of 54 to 56 % at the slow corner and 52 % at tt, while the fast corner stays near 50 %, so the error is a rise-fall imbalance that only the slow devices expose.

**Power-down input.** MCL clamped the input to vdd in power-down. The LO rides on that level through CC, so the input swung from 0.75 V to 1.77 V at the fast corner, 0.45 V above the rail on thin-oxide gates. A mid-rail level alone is not enough. The LO reaches the input with about 1.0 V pp, which leaves almost no room inside a 1.08 V supply at the slow corner, and the gate capacitance of MN1 and MP1 shifts the level of a node that only charge holds. At ss and -40 C the gate leakage of MN1 and MP1 (about 1 pA each at 0.6 V in a scratch operating point) is also several times the subthreshold leakage of any divider that stays small at the fast corner, so a leakage divider alone lets the input settle at 0.06 V there.

## Fix

| Part | Before | After |
|---|---|---|
| MN1 | 6u | 9.5u |
| MP2 / MN2 | 16u / 8u | 12u / 6u |
| MP3 / MN3 | 48u / 24u | 18u / 8u |
| in to vdd in power-down (MCL) | 1u PMOS | removed |
| fb to vdd in power-down (MFB) | 1u PMOS | removed |
| leakage divider on in (MDU, MDL) | none | two 4u PMOS, each with gate and n-well on its source |
| gate-leakage pull-up on in (MGC) | none | NMOS 2u/1.6u, gate on pd, source and drain on in |
| power-down capacitors (CXN, CXP) | none | 108 fF each from in, tied to vss by MXN (4u) and to vdd by MXP (8u) while pd is high |
| out1 pull-down (MPD1) | none | 0.5u NMOS on pd |
| input route (CWIN) | 3 fF | 4 fF |

The stage ratios are now P/N = 2 after the first inverter, which keeps the high time within about 2 points from ss to ff. MN1 then sets its level: each extra micrometre takes off about 0.8 points. These sizes were picked from sweeps of copies of the cell in scratch decks with the same stand-in load, and the tables below come from the committed cell.

In power-down, CXN and CXP load the input, so the LO swing there falls to 0.45 to 0.55 V pp. When pd rises, xn steps down and xp steps up by about the same amount, so the input keeps the level that the self-bias left. Two leakage paths then hold it near mid-rail. The divider's two halves are the same PMOS with the same gate-to-source and well bias, so they leak alike at any corner, and they set the level where subthreshold leakage is large (tt and 85 C). MGC's gate sits at vdd in power-down and leaks into the input about as much as the gates of MN1 and MP1 leak out of it, which holds the level where gate leakage dominates (-40 C). MH still cuts the first inverter, and MPD1 holds out1 low even if the input sits below the threshold of MN1, so no stage sees a mid-rail input with both devices on. While the clock runs, MXN, MXP and MGC are off and xn and xp float with the input, so the new parts add only a few femtofarads to it.

## Results

All block runs use the stand-in load for the rebuilt clock path (one sg13_lv inverter of 8u/4u into 10 fF, and 10 fF of cparasitic on clk), and the LO at 0 dBm available from 50 ohm. The duty is the high time at vdd/2 averaged over eight cycles. The corner named slow_hot is ss, 1.08 V, 85 C with wcs resistors and capacitors.

Duty from `make block BENCH=benches/blocks/squarer_duty.spice CORNER=...`, commit 6b40392 against commit b6398ff, 2026-12-20:

| Corner | clk 3.6 GHz | 4.2 GHz | 4.8 GHz |
|---|---|---|---|
| tt, before | 51.5 % | 51.6 % | 52.0 % |
| slow, before | 54.3 % | 55.9 % | 55.2 % |
| fast, before | 50.3 % | 50.1 % | 49.9 % |
| tt | 48.5 % | 47.8 % | 47.7 % |
| slow | 48.1 % | 46.9 % | 46.9 % |
| fast | 48.2 % | 47.7 % | 47.5 % |
| slow_hot | 47.6 % | 46.1 % | 45.4 % |

With twice the stand-in load (both inverters, both capacitors):

| Corner | clk 3.6 GHz | 4.2 GHz | 4.8 GHz |
|---|---|---|---|
| tt | 48.5 % | 47.7 % | 47.5 % |
| slow | 47.8 % | 45.5 % | 44.3 % |
| fast | 48.2 % | 47.7 % | 47.5 % |
| slow_hot | 47.1 % | 44.4 % | 42.5 % |

The same runs give the clk level at mid-phase. At slow and 4.8 GHz it is 101.6 % of vdd high and -1.0 % low with the stand-in load, and 93.8 % and 0.8 % with twice the load (91.7 % and 1.2 % at slow_hot). Note that clk overshoots each rail by about 0.1 V at the slow corner just before the next edge, where out2 starts to move and couples through the gate-drain capacitance of MP3 and MN3. The edges through vdd/2 are monotonic (waveform of the slow run at 4.8 GHz).

The squarer draws 1.27 mW at tt and 4.2 GHz, and at most 1.91 mW (fast, 4.8 GHz), against its share of 2.5 mW; the cell of commit 6b40392 drew 2.95 mW there. After pd falls, clk reaches full swing after 0.5 ns at tt, 2.6 ns at slow and 0.2 ns at fast, and its duty is within 5 points of 50 % after 2.7 ns, 4.9 ns and 1.1 ns (`squarer_clock.spice`, clk_full_ns and wake_ns). At slow the self-bias loop takes about 2.5 ns to pull the input from its power-down level (0.49 V) to its running level (0.42 V), and clk grows out of runts in that time.

The self-bias loop keeps a phase margin of 89.1 deg at tt, 100.9 deg at slow and 94.7 deg at fast (`signoff sim signoff/hamlet_fold.toml squarer_loop --corner ...`, commit b6398ff), against 74.3, 82.1 and 76.5 deg in the sign-off run of 2026-12-19.

Input in power-down with the LO at 4.8 GHz. The margin is min(vdd - peak, trough). squarer_pd_level takes the operating point with the LO off, which is where the input settles after a long power-down. squarer_pd starts every inner node at vdd/2, as the sign-off bench does. squarer_pd_entry raises pd on a running clock.

| Corner | Settled level, LO off | squarer_pd, trough to peak | squarer_pd_entry, level before and after | squarer_pd_entry, trough to peak | Smallest margin |
|---|---|---|---|---|---|
| tt | 0.631 V | 0.347 to 0.823 V | 0.480 V, 0.543 V | 0.306 to 0.782 V | 306 mV |
| slow | 0.494 V | 0.266 to 0.800 V | 0.423 V, 0.500 V | 0.238 to 0.770 V | 238 mV |
| slow_hot | 0.526 V | 0.256 to 0.810 V | 0.412 V, 0.463 V | 0.191 to 0.741 V | 191 mV |
| fast | 0.643 V | 0.420 to 0.863 V | 0.554 V, 0.599 V | 0.379 to 0.823 V | 379 mV |

In every run clk stays below 0.3 mV and out1 below 51 mV in power-down.

The sign-off powerdown bench (whole macro, fast corner, LO at 4.2 GHz, `signoff sim signoff/hamlet_fold.toml powerdown --corner fast`, commit b6398ff) gives powerdown.idd_ua = 0.997 uA, against 1.04 uA in the run of 2026-12-19, and a squarer input from 0.414 V to 0.866 V, so powerdown.squarer_input_margin_mv = 414. The same bench gave 1.086 uA for the cell without MGC and with MN1 at 10u (commit 17d8974). The squarer alone draws 158 nA at the fast corner (squarer_pd), which includes the leakage of the 80u MH through MP1 into MN1, against 148 nA for the cell of commit 6b40392.

## Open points

The clock driver is sized for the rebuilt clock path and is too weak for the present one. With hf_clockgen as it stands (about 94 um of clock gate and 10 fF of wire on clk), `make block BENCH=benches/blocks/clockgen_squarer.spice CORNER=tt` at f_LO 0.7 GHz gives clk edges of 75 ps (rise) and 63 ps (fall) from 10 to 90 %, and the ring does not divide: q1 and q2 toggle every 2 clk periods and q3 to q6 never rise. The cell of commit 6b40392 gives 44 ps and 35 ps there, and every q has a period of 6.00 clk periods. The duty is not the cause (47.2 % against 51.9 %). Whole-circuit runs therefore need the rebuilt clock path, or MP3 and MN3 back at 48u and 24u, which would move the duty at the lighter load.

The settled level with the LO off rests on leakage only, and the drift from the entry level to it was not simulated in time (the currents are picoamperes at -40 C and nanoamperes at 85 C, against a few hundred femtofarads). Both ends of that drift lie inside the rails with the LO applied, as the table shows.

xn and xp follow the LO while the clock runs, so at the slow corner xn reaches 0.45 V below vss and xp 0.2 V above vdd, and their levels were still moving 9 ns after pd fell (squarer_pd_entry, slow, waveform). In power-down the switches leave them swinging from -0.13 V to 0.18 V and from 0.88 V to 1.27 V. Their own switch gates see at most about 0.45 V from them, and no other gate connects to them.
