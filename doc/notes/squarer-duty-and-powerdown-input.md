# Squarer clk duty at the slow corner and its input in power-down

The ring's TSPC flip-flops restore n1 in the low phase of clk, so clk may be high for at most 50 % of its period at the slow corner, and the target is 44 to 50 % at every corner. In power-down the LO keeps arriving through the coupling capacitor, so the squarer input must stay between the rails there. Both failed in the cell of commit 6b40392 and are fixed in commit 17d8974.

## Cause

**Duty.** The last two stages were grown to drive 90 fF of clock load, and the stage ratios (10/6, 16/8, 48/24) were balanced against that load. After the clock-path rebuild clk drives about a third of it. With the lighter load the same cell gives a high time of 54 to 56 % at the slow corner and 52 % at tt, while the fast corner stays near 50 %, so the error is a rise-fall imbalance that only the slow devices expose.

**Power-down input.** MCL clamped the input to vdd in power-down. The LO rides on that level through CC, so the input swung from 0.75 V to 1.77 V at the fast corner, 0.45 V above the rail on thin-oxide gates. A mid-rail level alone is not enough: the LO reaches the input with about 1.0 V pp, which leaves almost no room inside a 1.08 V supply at the slow corner, and the gate capacitance of MN1 and MP1 shifts the level of a node that only charge holds.

## Fix

| Part | Before | After |
|---|---|---|
| MN1 | 6u | 10u |
| MP2 / MN2 | 16u / 8u | 12u / 6u |
| MP3 / MN3 | 48u / 24u | 18u / 8u |
| in to vdd in power-down (MCL) | 1u PMOS | removed |
| fb to vdd in power-down (MFB) | 1u PMOS | removed |
| leakage divider on in (MDU, MDL) | none | two 4u PMOS, each with gate and n-well on its source |
| power-down capacitors (CXN, CXP) | none | 108 fF each from in, tied to vss by MXN (4u) and to vdd by MXP (8u) while pd is high |
| out1 pull-down (MPD1) | none | 0.5u NMOS on pd |
| input route (CWIN) | 3 fF | 4 fF |

The stage ratios are now P/N = 2 after the first inverter, which keeps the high time within about 2 points from ss to ff. MN1 then sets its level: each extra micrometre takes off about 0.8 points. These sizes were picked from sweeps of copies of the cell in scratch decks with the same stand-in load, and the tables below come from the committed cell.

In power-down, CXN and CXP load the input, so the LO swing there falls to 0.5 to 0.6 V pp. When pd rises, xn steps down and xp steps up by about the same amount, so the input keeps the level that the self-bias left. The divider then holds it near mid-rail: its two halves are the same PMOS with the same gate-to-source and well bias, so they leak alike at any corner. MH still cuts the first inverter, and MPD1 holds out1 low even when the input sits below the threshold of MN1, so no stage sees a mid-rail input with both devices on. While the clock runs, MXN and MXP are off and xn and xp float with the input, so the capacitors add only their bottom-plate load.

## Results

All block runs use the stand-in load for the rebuilt clock path (one sg13_lv inverter of 8u/4u into 10 fF, and 10 fF of cparasitic on clk), and the LO at 0 dBm available from 50 ohm. The duty is the high time at vdd/2 averaged over eight cycles. The corner named slow_hot is ss, 1.08 V, 85 C with wcs resistors and capacitors.

Duty from `make block BENCH=benches/blocks/squarer_duty.spice CORNER=...`, commit 6b40392 against commit 17d8974, 2026-12-20:

| Corner | clk 3.6 GHz | 4.2 GHz | 4.8 GHz | 4.8 GHz, twice the load |
|---|---|---|---|---|
| tt, before | 51.5 % | 51.6 % | 52.0 % | 52.0 % |
| slow, before | 54.3 % | 55.9 % | 55.2 % | 55.0 % |
| fast, before | 50.3 % | 50.1 % | 49.9 % | 49.9 % |
| tt | 48.6 % | 47.7 % | 47.7 % | 47.5 % |
| slow | 48.9 % | 47.7 % | 46.8 % | 44.3 % |
| fast | 47.9 % | 47.3 % | 47.1 % | 47.2 % |
| slow_hot | 47.4 % | 45.7 % | 45.1 % | 42.1 % |

With twice the load the duty at 3.6 and 4.2 GHz is 48.5 % and 47.6 % at tt, 48.6 % and 46.4 % at slow, 47.9 % and 47.4 % at fast, and 46.8 % and 44.0 % at slow_hot.

The same runs give the clk level at mid-phase. At slow and 4.8 GHz it is 101.7 % of vdd high and -1.0 % low with the stand-in load, and 94.0 % and 0.7 % with twice the load (91.7 % and 1.1 % at slow_hot). Note that clk overshoots each rail by about 0.1 V at the slow corner just before the next edge, where out2 starts to move and couples through the gate-drain capacitance of MP3 and MN3. The edges through vdd/2 are monotonic (waveform of the slow run at 4.8 GHz).

The squarer draws 1.27 mW at tt and 4.2 GHz, and at most 1.91 mW (fast, 4.8 GHz), against its share of 2.5 mW; the cell of commit 6b40392 drew 2.95 mW there. After pd falls, the duty is within 5 points of 50 % after 2.1 ns at tt, 3.2 ns at slow and 1.7 ns at fast (`squarer_clock.spice`, wake_ns).

The self-bias loop keeps a phase margin of 90.8 deg at tt, 104.6 deg at slow and 96.4 deg at fast (`signoff sim signoff/hamlet_fold.toml squarer_loop --corner ...`, commit 17d8974), against 74.3, 82.1 and 76.5 deg in the sign-off run of 2026-12-19.

Input range in power-down with the LO at 4.8 GHz. The margin is min(vdd - peak, trough).

| Run | Corner | Input level | Trough to peak | Margin |
|---|---|---|---|---|
| squarer_pd, nodes started at vdd/2 | tt | | 0.317 to 0.843 V | 317 mV |
| | slow | | 0.235 to 0.813 V | 235 mV |
| | slow_hot | | 0.223 to 0.830 V | 223 mV |
| | fast | | 0.389 to 0.886 V | 389 mV |
| squarer_pd_entry, pd raised on a running clock | tt | 0.471 V, then 0.468 V | 0.204 to 0.732 V | 204 mV |
| | slow | 0.415 V, then 0.368 V | 0.078 to 0.659 V | 78 mV |
| | slow_hot | 0.405 V, then 0.425 V | 0.122 to 0.731 V | 122 mV |
| | fast | 0.550 V, then 0.546 V | 0.298 to 0.796 V | 298 mV |

The sign-off powerdown bench (whole macro, fast corner, LO at 4.2 GHz, `signoff sim signoff/hamlet_fold.toml powerdown --corner fast`, commit 17d8974) gives powerdown.idd_ua = 1.086 uA, against 1.04 uA in the run of 2026-12-19, and a squarer input from 0.393 V to 0.882 V, so powerdown.squarer_input_margin_mv = 393. The squarer alone draws 163 nA at the fast corner (squarer_pd, 4.8 GHz), which includes the leakage of the 80u MH through MP1 into MN1, against 148 nA for the cell of commit 6b40392.

## Open: the input level after a long power-down at the cold corner

With the LO off, the operating point of `squarer_pd_level.spice` puts the input at 0.513 V at tt, 0.616 V at fast and 0.496 V at slow_hot, but at 0.063 V at slow (ss, 1.08 V, -40 C). There the gate leakage of MN1 (about 1 pA at 0.6 V in a scratch operating point) is about five times the subthreshold leakage of the divider, and it pulls the input towards vss. The input leaves the level of the entry only as fast as picoamperes discharge a few hundred femtofarads, and this drift was not simulated in time. Once it has settled, the LO swing of about 0.6 V pp takes the input to about 0.2 V below vss at the cold corner. The largest gate-to-well voltage is then vdd + 0.2 V (about 1.3 V at the slow corner's 1.08 V supply). A divider strong enough to beat gate leakage at -40 C would draw microamperes at the fast corner, so a fix needs a device whose pull-up tracks gate leakage, for example a matched gate-leakage device from vdd.

Note also that xn and xp follow the LO while the clock runs, so they reach about 0.2 V below vss and 0.4 V above vdd at the slow corner, limited by their switches and junctions (squarer_pd_entry, slow).
