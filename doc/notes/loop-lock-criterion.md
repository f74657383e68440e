# Loop: the lock rows judged the top of the overshoot

The loop bench stopped at the first ten edge errors that spanned less than 10 ps and judged lock over them. The transistor loop overshoots at the end of its step response, and ten errors on the flat top of that overshoot span less than 10 ps too, so the bench stopped there at every corner. At slow the lock error of 39.2 ps was the overshoot's peak, not the locked error. When nothing settled within 100 cycles the bench printed the last ten errors and exited 0, so a loop hunting ±40 ps would have met lock_typical and lock_corners.

## The response after the overshoot

Hand runs of the bench on the extracted bank, held open to 85 reference cycles after the step (what `python3 benches/loop.py --corner C --bank extracted --cycles 85` runs), show the whole return.

| Corner | Overshoot top (ps, cycle) | Old stop (cycles) and lock error (ps) | Mean of cycles 76 to 85 (ps) | New stop (cycles) and lock error (ps) | Drift over the judged cycles (ps) |
|---|---|---|---|---|---|
| typical | 11.9, 42 | 42, 11.9 | 0.0 | 69, 4.4 | -2.9 |
| slow | 39.1, 41 | 42, 39.1 | 10.3 | 80, 13.2 | -2.9 |
| fast | 14.9, 39 | 39, 14.9 | 0.8 | 72, 4.2 | -2.8 |

After the top the error returns to its offset with a time constant of about 9 reference cycles at every corner. The model, started from the same state, overshoots less (26.7 against 39.1 ps at slow in the sign-off run below), and that difference is model_agreement's figure at slow and fast.

## Fix

The lock judgement is a function of the edge error sequence alone (`judge_lock` in mazik/loop.py). A window of 10 errors has settled when they span less than 10 ps. The 10 errors right after it are judged, and only when they span less than 10 ps as well, a straight line through them moves by less than 3 ps, and the errors did not turn round between the two windows (a line through the settled window moving by 3 ps or more the other way). A refused window slides on with the run, one reference cycle at a time. A run with no judged window after 90 cycles fails the bench with the reason, and the bench exits non-zero.

A 5 ps bound would have judged the top again at typical (cycles 45 to 54, 11.7 ps) and at fast (cycles 42 to 51, 14.3 ps), and 4 ps stops only 3 to 7 cycles sooner than 3 ps, so the bound is 3 ps. With the 9-cycle time constant a judged window moving by under 3 ps has about 3 ps left to go, and it is judged on the overshoot's side of the offset. The lock error is still the worst absolute error over the judged 10 cycles.

pytest feeds the function synthetic sequences (tests/test_loop_measure.py). Hunts of ±40 ps with periods of 2 to 100 cycles fail, and a response that overshoots to 39.6 ps and settles at 15 ps passes with the error of its settled window.

## Results

| Corner | lock_error_ps before, after | model_error_pct before, after | power_mw before, after | Judged cycles |
|---|---|---|---|---|
| typical | 11.94, 4.44 | 5.60, 7.36 | 32.77, 32.77 | 60 to 69 |
| slow | 39.22, 13.23 | 11.57, 6.25 | 29.97, 29.97 | 71 to 80 |
| fast | 14.96, 4.19 | 8.02, 4.42 | 37.31, 37.31 | 63 to 72 |

Before is the earlier bench in a whole sign-off run on this machine and after is `signoff sim signoff/mazik.toml loop --corner C -j 1 --out build/sim/loop_C`, both on the extracted bank and the schematic of every other cell. The model comparison now covers the overshoot's return as well, and its start offsets are taken from the C1 voltage of a window that has settled, which is 2.3 mV lower than the old window's at slow.
