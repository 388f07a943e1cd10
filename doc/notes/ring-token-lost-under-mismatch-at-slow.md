# Ring token lost under mismatch at the slow corner

## Cause

In sample 1 (seed 1) of model_mismatch at the slow corner (ss, 1.08 V, -40 C, clk at 4.2 GHz) the ring lost its token within four clk_ring periods of starting, and no phase fell again. The nominal circuit and the other eleven samples ran.

The ring's clock gate opened late in that sample, at 6.71 ns against 5.3 to 5.8 ns in the other samples, and its first clk_ring interval was 217 ps instead of 238 ps. q3 then rose 143 ps after its edge, only 92 ps before the next one, and stage 4 missed it: q4 rose late, 69 ps after the following edge, fell again 44 ps later with no edge between, and q5 and q6 never rose. At slow the flip-flop takes about 132 ps of the 238 ps clk period, so a few picoseconds of mismatch in the data path of one stage are enough to miss the set-up.

This is the same short margin that the pending row clock_margin_slow records (the ring divides up to 4.4 GHz at slow), and the short first interval resembles the release race of finding E2. Why the gate opened late in this sample was not traced.

## Fix

None yet. The clock path is being changed on another branch, so no size was touched here. The bench fails the run (ph1 falls 0 times in the last 2 LO periods), and the four mismatch rows have no value at slow until every sample runs.

## Runs

model_mismatch at slow, 12 samples, commit 39e8ad4, build/signoff/mm_slow (sample 1 in slow_sample_1).

## Since

With the ring clock gate of commit 6c46247 (its enable on the second stage's footer, a whole first pulse) every one of the 12 samples at slow ran in the CI run of commit cb47057, so the mismatch figures now have a value at slow.
