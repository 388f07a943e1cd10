# Harmonic rejection in the first slow sample

With shared sampling edges, harmonic_rejection_14 held in every sample at tt and fast and in eleven of twelve at slow from the first run (model_mismatch on the schematic, commit 106a741 with the steering latch of commit 007b634: at least 42.1 dB at tt, 32.1 dB at slow and 42.8 dB at fast). The first sample at slow gave no figure, because one phase fell only once in the last two LO periods. Every run below is `signoff sim signoff/hamlet_fold.toml model_mismatch --corner slow --schematic` on the commit named, 12 samples unless said otherwise.

| Attempt | What changed | First slow sample | Commit |
|---|---|---|---|
| 1 | steering latch with 4u set and reset and one NAND to each output, about 100 ps faster | no figure, the same failure; the divide-by-3 ring's output rose a little later at every edge until a capture failed | 02d98d2 |
| 2 | edge driver's first stage 1.5u/2.5u in place of 2.5u/4u, so that w carries less | 20.0 dB; phases 3 and 6 high for 6.8 and 7.7 % of the period against about 10 % for the others; gap -22 ps at tt | 02d98d2 with the change uncommitted |
| 3 | and its second stage's PMOS 8u in place of 12u, which restored the gap (15, 35 and 14 ps at tt, slow and fast) | 8.2 dB; e3 never fell below 0.16 V, and phases 3 and 6 reached 0.86 and 0.91 V | 111db60 |
| 4 | a NAND of b and b delayed as the edge driver's last stage, for a window that opens a fixed delay after w rises with a crisp fall of e | not run under mismatch: five sizings gave gaps of 30 to 166 ps at tt and phases that never reached 0.9 vdd | scratch copies of 111db60 |
| 5 | the same circuit as attempt 3, with the edges taken 12 LO periods after the release in place of 4 (about 20 ns after power-down ends) | 39.8 dB (2 samples run) | 111db60 with the bench change |

## Analysis

In the first slow sample every divide-by-3 output is high about 17 ps less than in the second, and every edge driver shortens its window by 40 to 70 ps where the second sample's shorten it by almost nothing. The effect is common to all three pairs, so it comes from a block that every pair shares in that draw, the ring gate or the squarer, through the ring clock's high time. The mismatch bench took its edges 4 LO periods after the release, about 11.6 ns after power-down ends. At slow the squarer reaches full swing only about 3.5 ns after that, and its high time still drifts for several nanoseconds (doc/notes/ring-gate-with-the-divide-by-3-flip-flops.md), so the bench measured a clock path that was still settling. Taken about 20 ns in, as the conversion bench takes its window, the same sample holds 39.8 dB.

The sample still shows how narrow the slow corner is. Its pair 3 is high for only 5.7 % of the period, against 8.7 to 9.5 % for the other pairs, and hr13_db and hr17_db read -8.8 and -5.8 dB, because the timing between pairs is poor in that draw. No row judges those tones, and the window of pair 3 is short in both of its phases, so the image at 14 f_LO + IF still cancels. The bench took its edges about 20 ns in until the sampling edges' CI run showed that CI no longer finished in its time. It now takes them 6 LO periods after the release, about 14 ns in. In the twelve slow samples of commit c60a151, the pair contrast 14 ns in was within 0.07 ps of that 20 ns in, read from the same waveforms.
