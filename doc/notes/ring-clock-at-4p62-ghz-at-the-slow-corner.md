# Ring and its clock at 4.62 GHz at the slow corner

The ring divided at the slow corner (ss, 1.08 V, -40 C) up to 4.4 GHz of clk, and its clock gate did not open at 4.62 GHz. Three sizings of the gate's NOR stage had not moved that limit. The miss had three causes, and each needed its own fix. At fast_cold the gate also let two tokens run at 5.0 GHz, for a fourth reason.

## Phase driver on q

With the phase driver of commit f419fb3 (11.2 um of gate on each q), the ring alone, driven by an ideal clock (50 % high, 50 ps edges), divided at 4.4 GHz and not at 4.62 GHz at the slow corner. With the previous driver (4.45 um) it divided at 4.62 GHz and not at 4.8 GHz. So no clock gate could have met 4.62 GHz on that circuit: q falls too late for the next stage's n1 to be restored in the low phase.

Each phase driver now hangs on a tap of two inverters (0.8u/0.4u, then 2.2u/1.4u) supplied from vdd_drv, and q carries the next stage and 1.2 um of tap. On the ideal clock the ring then divides at 4.8 GHz and fails at 5.0 GHz. The window is narrow at 4.62 GHz: 46 to 54 % high time with 50 ps edges, and 60 ps edges at 50 % already fail. The clock must therefore be both centred and sharp at ss.

The taps also set the phase gap, because the second inverter's split decides how early a phase ends against the start of the next. At 2u/1.6u the gap at tt grew from 14 ps without taps to 29 ps, and the conversion gain at tt and f_LO 0.7 GHz fell to 9.40 dB. At 2.2u/1.4u the gap is 16 ps at tt, 71 ps at slow and 11 ps at fast.

## Squarer clock at 4.62 GHz

At ss and 4.62 GHz, out1 of the squarer was high for 48 % of the period, but out2 (20u/10u driving the 56u/20u clock driver) swung only from 0.17 to 0.97 V and was high for 57.5 %, and clk was high for 41 % with a 0.98 V peak. Every gate after it started from that. With the clock driver at 40u/14u, out2 swings fully and clk is high for 44 to 46 % with full swing at 4.62 GHz.

## Duty through the gate chain

With slow edges at ss, a three-stage chain changes the high time steeply with its sizes: a change of 4 to 6 um in the first two stages moved the ring clock between 15 and 78 % high time (attempts 17, 22 and 23). The NOR's series PMOS and the drain of its two 36u devices made its output the slowest node. The first stage is now a plain inverter (22u/12u), and the second stage (32u, with 24u in series with a 24u footer) drives the driver. At 4.62 GHz the ring clock is then high for 54 % at slow and 46 to 48 % at tt and fast.

## Release at fast_cold

The header used to switch on the latched enable through two inverters and 120 um of gate. At fast_cold and 5.0 GHz that path took longer than the half period in which the driver holds clk_ring low, so the header turned on while drv was already low and the first ring pulse was 45 ps wide. Stage 2 took the token and stage 1 kept it.

The enable now switches the footer of the second stage (24 um of gate, one inverter from the latch), and the header is on pd alone. The latch is transparent while clk is high and closes on clk itself. While clk is high the first stage holds the footer's series device off and drv high, so a footer that is still moving cannot cut a pulse. clkb for the latch and the third synchroniser stage comes from a small NOR of clk and pd, so run changes only after clk has fallen and the latch has closed. An earlier version that clocked the third synchroniser stage from drv never released: drv is held high while the gate is closed, so run never rose.

## Conversion gain

`signoff sim signoff/hamlet_fold.toml conversion` on commit 7666df3 gives these figures (dB):

| Corner | f_LO 0.6 / 0.7 / 0.8 GHz | -40 C | 85 C |
|---|---|---|---|
| tt | 10.36 / 9.53 / 7.73 | 11.24 | 7.76 |
| slow | 11.04 / 6.09 / no tone | 6.09 | 3.41 |
| fast | 8.38 / 8.06 / 7.32 | 11.23 | 8.06 |

The f_LO columns are at the corner's own temperature (27, -40 and 85 C) and the temperature columns at f_LO 0.7 GHz. At slow and f_LO 0.8 GHz the ring does not divide (clk 4.8 GHz), so the measurement refuses the output. The slow figures depend on the taps' second inverter more than the gap suggests: with 2u/1.6u they were 8.62 dB at -40 C and 2.76 dB at 85 C (commit 6c46247). The sampling edge at the switch follows the tap's falling edge, so the tap and the phase driver should be sized together.

The powerdown bench (`signoff sim signoff/hamlet_fold.toml powerdown --corner fast`) gives 1.42 uA on commit 7666df3, with the header off and drv held high by the footer's hold device, and the squarer input keeps 418 mV from the rails.

## What was kept

The gate and the synchroniser change are in the design. The other two fixes were not kept as they stand here. The phase driver now has its own input inverter (2u/1u) and a second inverter in front of its last stage, so q carries 3 um rather than 11.2 um, which does the taps' work inside the driver cell. The squarer's clock driver went back to 56u/20u: with the extracted core, 40u/14u took the conversion gain at slow and 85 C from 3.77 dB to 2.67 dB, below the specification's 3 dB (`signoff sim` of conversion at slow and 85 C, commits 3136ad7 and c89c17e), and 48u/17u lost the ring at slow and 4.62 GHz and at slow_hot and 4.4 GHz. With 56u/20u the ring divides at slow up to 4.4 GHz, so the 4.62 GHz requirement at slow is missed again. The mechanism by which the smaller clock driver costs gain on the extracted core was not found: on the schematic core the two drivers give the same gain (6.68 and 6.80 dB at slow and 85 C, block testbench).

## Still open

With the squarer's clock driver at 56u/20u, slow divides up to 4.4 GHz and slow_hot and slow_bcs up to 4.2 GHz (point runs on commit cb47057, doc/clock-path.md). No ss corner reaches 4.8 GHz. The attempts are in the attempts record of the ring counter at the slow corner (section The lean ring at 4.62 GHz at the slow corner).
