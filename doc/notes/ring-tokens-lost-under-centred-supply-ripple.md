# Ring tokens lost under centred supply ripple at the slow corners

## Failing case

The ripple bench (benches/ripple.spice) now centres its 20 mV, 100 MHz square ripple on the corner's supply, so at the slow corner the supply falls from 1.09 to 1.07 V twice in the window. With the ring gate of commit 129da70, both rings lost their tokens at the first falling edge and every phase stopped:

| Run | ring_faults (clock periods without exactly one token) | rejection_db |
|---|---|---|
| `signoff sim signoff/hamlet_fold.toml ripple --corner slow` | 62 of 122 | 21.25 |
| the same with `--at temp=85` | 64 of 119 | 21.34 |

Before, the bench stepped the supply from vdd up to vdd + 20 mV, so at the slow corner it never fell below 1.08 V and the rings held.

## Cause

Probed in a scratch deck with the squarer, the clock generator, the core and the match from their schematics, at ss, 1.08 V, -40 C, the ripple centred on 1.08 V (`tclsh scripts/blocksim.tcl slow DECK`, not committed):

- At a falling supply edge the squarer's clk high time drops from 116 to 103.5 ps within three clk periods and comes back to 111 ps, its steady value at 1.07 V, over about 2 ns.
- Each squarer stage alone on the rippled supply, the others on a quiet 1.08 V, moves the clk high time by -23 ps (first stage), +14 ps (second) and -4.6 ps (third). Together they give -13 ps. The first stage's output is sliced by a second stage whose input swing is not complete at ss, so a few millivolts of shift between the first stage's switching point and its held input bias move the duty by many picoseconds.
- The ring gate turns the clk step into +22 ps of clk_ring high time (125 to 147 ps), because its first stage is AC-coupled and its self-bias takes about 0.5 ns to follow the clk step.
- In the short low phase that follows, the driver's 24u pull-down stopped clk_ring at 0.05 to 0.09 V instead of -0.05 V. At the next edge the two stages due to take the tokens (n2 not restored) missed them: q and w went to 000000 and 000.

## What did not mend it

Each on the scratch deck at slow, with the ripple's falling edge, and read as the clk_ring high time after the edge:

| Change | Result |
|---|---|
| Squarer feedback resistor 2.5, 5, 20 and 40 kohm, with switch widths scaled or not | clk step -15 to -36 ps, and the steady duty moved by up to 35 ps, so the switch's nonlinearity and the ratio set the duty together |
| Squarer feedback switch 2u, or bypassed by 50 ohm | steady clk high time 68 and 50 ps: the clock stopped |
| First squarer stage fed through 40 ohm and 10 or 25 pF, or 100 ohm and 10 pF | the step is slowed, not smaller (-10 to -17 ps), and the supply drop moves the steady duty |
| 50 to 150 fF from the squarer input to vdd, so the held bias follows the supply | the squarer stopped |
| Second squarer stage 1.5x or 2x, first stage 2x | step -12 to -36 ps |
| Ring gate bias resistor 0.65 and 1.3 kohm alone | clk_ring peak 139.5 and 143.6 ps, tokens lost |
| Ring gate biased from gclk (the loop around all three stages) | peak 137 ps, but while the gate is closed gclk holds the bias low, the first pulse after the release lasts 715 to 758 ps and at ss, 85 C the ring lost its token there |
| The same loop switched from clkn to gclk by the enable | the steady high time moved with the switches' nonlinearity, the loop rang by up to 25 ps, tokens lost |
| A five-inverter delay into a third series device of the second stage, to cap the high time | first pulses of 59 ps at ss (two tokens), no clock at tt |
| TSPC precharge device MP3 at 4u | two tokens from the release |
| Driver pull-down 36u alone | ripple held at ss at -40 and 85 C, but the first pulse after the gate opened was 79 ps at ss and stage 1 kept its token for one period |

## Fix

The driver's pull-down is 36u (was 24u), so clk_ring reaches vss within the short low phase, and its steady high time at ss moves from 125 to about 118 ps, nearer the middle of the flip-flops' window. The ring gate's bias resistor is 1.3 kohm (was 2.6 kohm), so its self-bias follows the opening of the gate and a clk step in about 1 ns: the first pulse after the release stays at 92 ps at ss (91 ps before), and the clk_ring peak after a falling supply edge is 134 ps at ss (147 ps before).

In the scratch deck, with the ripple centred on 1.08 V from 6 ns to 26 ns (two falling and two rising edges), both rings keep one token at ss at -40 and 85 C, at tt and at fast. The first 8 pulses after the release were 92 to 116 ps at ss, 90 to 115 ps at ss and 85 C, and 120 to 123 ps at tt, fast and fast_cold, with one token in every period.

The squarer's own step of -13 ps is not removed. The ring gate now tolerates it; the squarer still sets the clk duty by the feedback switch and its stage ratios, which leaves its duty sensitive to a supply step at ss.

## Runs

- Before: `signoff sim signoff/hamlet_fold.toml ripple --corner slow`, and the same with `--at temp=85`, on commit 129da70 with the centred ripple bench (table above).
- After: the CI run on a clean clone of commit a890fc2. ripple_one_token gives 0 at tt, slow and fast and ripple_one_token_hot 0 at ss and 85 C. supply_ripple gives 35.8, 27.7 and 37.2 dB at tt, slow and fast, so it still misses at slow and stays pending; `signoff sim` of the same circuit gives 36.6 dB at ss and 85 C.
- The probes and attempts: scratch decks through `tclsh scripts/blocksim.tcl`, not committed.
