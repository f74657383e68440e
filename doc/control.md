# Control logic

The control logic is not built yet. This page holds the rules that its SystemVerilog, its bench and the model's cold start must follow, so that the first version starts from them. Each rule comes from a failing case worked through the plan by hand (see the design review table).

## Sequence

The bias and oscillator enables run on the bus clock, so they rise with CTRL.enable whether or not a reference is present. The sequencer on the reference clock waits 1.3 µs for the bias (1 µs) and the oscillator (0.3 µs), then parks vctrl and runs the band search. After the search, park is released with the pump enabled, and lock is declared after 128 consecutive reference cycles with phase_wide low.

| Step | Time | Rule |
|---|---|---|
| Start-up wait | 1.3 µs | The oscillator watchdog starts only when this wait has ended |
| Oscillator watchdog | 32 reference cycles | cal_fail when no div8 toggle has arrived in that window |
| Band search | 4 trials of 16 + 256 reference cycles | binary, MSB first, code 0 the highest frequency |
| Lock wait | 6 µs after release | then one retry with a neighbouring band, then cal_fail |
| Lock qualification | 128 clean reference cycles | four consecutive wide cycles raise the sticky lock_lost |

## Band search decision

A trial keeps its bit when its div8 count over 256 reference cycles exceeds 768 minus half a band step. One count is 3.125 MHz of oscillator frequency and a step is about 22 MHz, so the threshold is a count of 764 (a bit is kept at 765 and above). With the plain threshold of 768 the search always ends on the lowest code whose band is still above 2.4 GHz, which can be a whole step high. The chosen band then lies within half a step plus one count of 2.4 GHz at park, which keeps the lock point within about 0.22 V of park.

## Retry direction

Every trial stores its count with its code. The retry takes its direction from the count of the selected code itself, and measures that code again when the search never counted it (the selected code can differ from the last trial's code when the last bit was dropped). Taking the direction from the last trial's count sends the retry away from 2.4 GHz whenever the last bit was dropped.

## Lock timeout

Acquisition can take up to about 2 µs when the phase at release is unfavourable, and qualification takes 1.28 µs, so the timeout is 6 µs. A cold start with one retry still fits in 25 µs (1.3 µs start, 10.9 µs search, 6 µs timeout, 3.3 µs second acquisition). The model's cold-start bench sweeps the phase at release.

## Bench model of the oscillator

The logic bench's oscillator model starts only after its full budgeted start-up delay (1 µs of bias and 0.3 µs of oscillator), so that a watchdog that starts too early is caught.
