# Falling-edge timing over the budget of finding R2

## Cause

Finding R2 of the design review allows a falling-edge timing sigma of 0.85 ps at every corner. The mismatch bench gives 1.94 ps at tt, 5.67 ps at slow and 1.48 ps at fast, pooled over 12 samples of six phases.

At tt and fast the three stages that the falling edge passes share it almost equally: the ring flip-flop 1.13 ps, the phase driver 1.00 ps and the last buffer 0.94 ps at tt. Each is about 1 ps, as a small flip-flop's clk-to-q alone can be. In this kit more than half of its variance comes from each instance's length offset of 2 nm, which is 1.5 % of a 0.13 µm channel at any width, so wider devices alone do not remove it.

At slow the last buffer gives 3.56 ps. The phase driver's late rising edge leaves ph short of full swing in many samples (0.67 V of 1.08 V at worst), so each falling edge starts from a different level and carries the rising edge's mismatch.

## Fix

None yet, because the clock path is being changed on another branch. Sizing one stage cannot meet 0.85 ps at tt, since no stage dominates. The way left open by finding R2 is to retime the falling edges so that one shared clk edge sets them through as few devices as possible. At slow the phase gap must be fixed first.

## Runs

model_mismatch at tt, slow and fast, 12 samples each, commit 39e8ad4, read with scripts/mismatch_budget.tcl. The figures and the split into threshold and length terms are in doc/mismatch.md.

## On the committed circuit

With the three-stage phase driver, the new ring clock gate and the drawn core (CI run of commit cb47057, 12 samples a corner), the falling-edge sigma is 2.95 ps at tt, 6.18 ps at slow and 2.18 ps at fast. The last buffer fell to 0.40 ps at tt, because it is wider and its two drawn halves are separate instances that draw their own offsets, and the ring flip-flop stayed near 1.25 ps. The phase driver now dominates with 2.25 ps at tt: its 2u/1u and 6u/3u inverters each add a stage with its own length offset. Widening them leaves the length term, so the next step is to split the driver's devices into several instances with a longer channel, or to take the falling edge from the ring clock through fewer stages. The budget stays open in the pending list.

## Split devices

Splitting the driver's and the flip-flop's falling-edge devices into separate instances of the same total size brought the sigma at tt to 2.13 ps (flip-flop 0.94, driver 1.65 ps), and a 0.2u channel on the driver's second-stage NMOS to 1.72 ps, at the cost of a 24 ps gap at tt. Neither meets the budget, and the split circuit lost one sample at slow to a doubled token, so the circuit was not changed. The runs and figures are in the attempts document on the falling-edge budget.
