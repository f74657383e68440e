# Control logic

The control logic is the SystemVerilog top `mazik_ctrl` in `rtl/`. It powers the loop up from the APB bus, searches the oscillator band with vctrl parked, releases the loop, qualifies lock and watches it, and runs the frequency monitor. It has four clock domains. The bus clock (pclk) carries the register block and the power-up enables. The reference clock (ref_clk) carries the sequencer, the band search, lock detection and the monitor's window. The feedback clock (fb_clk) carries the monitor's count and the reference timeout. The 300 MHz div8 tap carries only a 16-state Johnson counter, which is eight flops, an inverter and one majority gate that makes it correct itself.

| File | Holds |
|---|---|
| mazik_ctrl.sv | top, reset synchronisers and every crossing |
| mazik_regs.sv | APB registers, sticky status, irq, bias and oscillator enables (pclk) |
| mazik_sequencer.sv | start-up wait, band search, release, lock and retry (ref_clk) |
| mazik_monitor_ref.sv | monitor window, bounds check, reference toggle (ref_clk) |
| mazik_monitor_feedback.sv | window count and reference timeout (fb_clk) |
| mazik_div8_count.sv | Johnson counter (div8) |
| mazik_sync.sv, mazik_reset_sync.sv, mazik_handshake.sv | two-flop synchroniser, reset synchroniser, toggle handshake for buses |

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| pclk, presetn | in | | APB clock and the only reset (active low) |
| psel, penable, pwrite, paddr[5:0], pwdata[15:0] | in | pclk | APB request |
| prdata[15:0], pready | out | pclk | read data, registered in the setup phase, and pready, which is always high |
| irq | out | pclk | high while a sticky STATUS bit and CTRL.irq_enable are set |
| ref_clk | in | | buffered 100 MHz reference from the PFD |
| fb_clk | in | | buffered feedback clock from the PFD |
| div8 | in | | 300 MHz tap of the feedback divider |
| phase_wide | in | ref_clk | PFD flag for a cycle with UP or DN wider than about 1 ns |
| bias_en | out | pclk | bias enable |
| osc_en | out | pclk | oscillator enable, 1 µs after bias_en |
| pump_en | out | ref_clk, gated on pclk | charge pump enable, low unless the bus domain runs the loop |
| park | out | ref_clk, gated on pclk | ties vctrl to vpark, high unless the bus domain runs the loop |
| band[3:0] | out | ref_clk | bank code, 0 the highest frequency |

The logic is designed for a bus clock of at most 100 MHz. The oscillator enable follows the bias enable after 100 pclk cycles, which is 1 µs at 100 MHz, and a slower bus only lengthens that wait.

## Resets and crossings

presetn resets every domain asynchronously, and each domain releases its own reset two of its own clock edges later. A domain whose clock is missing therefore stays in reset, with its outputs at their reset values. With no reference the loop stays parked with the pump off, while bias_en and osc_en still follow CTRL.enable. The reference timeout on fb_clk has a second reset, asserted while osc_en is low, because fb_clk stops with the oscillator and ref_lost would otherwise hold its last value.

### Enable and a stopped reference

A reference that stops freezes the reference domain, so a level written on pclk cannot reach it. The bus domain therefore sends each rise of CTRL.enable to the reference domain as a toggle, as it sends CTRL.restart. The sequencer goes to IDLE on every change of that toggle, and the domain returns the toggle as an acknowledge. Until the acknowledge of the latest rise arrives, and whenever osc_en is low, the bus domain holds the loop. It forces park high and pump_en low at the top, and STATUS.locked and STATUS.cal_done read 0. A re-enable before the reference returns therefore stays parked, and the reference's return starts a full band search. A rise written while an earlier one is still unacknowledged is sent once that acknowledge arrives, so every rise passes through IDLE.

| Condition | park | pump_en | STATUS.locked, cal_done | STATUS.ref_lost |
|---|---|---|---|---|
| CTRL.enable low, or osc_en not yet high | 1 | 0 | 0 | not set, and the timeout is held in reset |
| enable high, rise not yet acknowledged by the reference domain | 1 | 0 | 0 | set after MON_TIMEOUT feedback cycles without a reference toggle |
| enable high and acknowledged | from the sequencer | from the sequencer | from the sequencer, locked also low while ref_lost is high | as above |

| From | To | Signals | Crossing |
|---|---|---|---|
| pclk | ref_clk | enable, osc_en, restart toggle, enable toggle | two-flop synchroniser |
| pclk | ref_clk | manual_band, override, MON_WINDOW, MON_LOW, MON_HIGH | toggle handshake |
| pclk | fb_clk | MON_TIMEOUT | toggle handshake |
| div8 | ref_clk | Johnson state | two-flop synchroniser on every bit |
| ref_clk | fb_clk | reference divided by 16, window toggle | two-flop synchroniser |
| fb_clk | ref_clk | count toggle with the held window count | two-flop synchroniser on the toggle, count read once it has settled |
| ref_clk | pclk | locked, cal_done, event toggles of cal_fail, lock_lost and freq_err, enable acknowledge | two-flop synchroniser |
| pclk | fb_clk | osc_en, as the reference timeout's reset | reset synchroniser, asserted at once and released on fb_clk |
| ref_clk | pclk | band, SEARCH_COUNT, MON_COUNT | toggle handshake |
| fb_clk | pclk | ref_lost | two-flop synchroniser |

No clock is sampled as a level by another clock of the same rate. The reference reaches fb_clk as a toggle of ref_clk divided by 16, and the window ends as a toggle that changes at most once every 16 reference cycles. The div8 tap reaches ref_clk as the state of its Johnson counter, whose bits are each div8 divided by 16. One bit changes at each step, so a sample taken during a step is off by at most one count, and the flow must keep the skew between the bits under one div8 period. The constraints hold it under 2.78 ns, the period of div8 at 360 MHz, 7.6% above the highest band at the fast corner (flow/constraint.sdc). The reference domain decodes the state into a register and adds its advance to a 12-bit count one cycle later, because the decode and the add together do not fit one reference cycle at the slow library corner. The state advances about 3 a reference cycle, and an advance of up to 15 is read correctly, so the count holds for any div8 below 1.5 GHz.

Every band at every corner gives 2.6 to 3.4 states a reference cycle, so one cycle's advance reads 2 to 4, or 1 to 5 when a sample falls on a bit in flight. The domain flags any other advance. A reference gap stretches one reference cycle, and its advance, read modulo 16, then lands outside 1 to 5 unless the gap happens to alias into that range, in which case the trial's count moves by at most 2.

The Johnson counter's bit 5 takes the majority of bits 4, 0 and 5, which equals bit 4 on the sixteen legal states. A plain Johnson counter keeps any other state, left by an upset, in a cycle of its own that only presetn leaves. With the majority gate every one of the 256 states reaches the legal sequence within 13 div8 edges.

A handshake copies its source into a holding register only when the last transfer has been acknowledged and the source differs from the last copy. The target loads the holding register when it sees the synchronised request change, so the data is stable by then. A burst of writes therefore ends with the last value in the target.

## Sequence

Setting CTRL.enable raises bias_en at once and osc_en 1 µs later, with or without a reference. The sequencer waits for the synchronised osc_en and then 30 reference cycles for the oscillator to start, so at least 1.3 µs pass from enable. It then waits for the first change of the div8 count, and the oscillator watchdog runs from here on. Each trial of the search sets one band bit, MSB first, waits 16 reference cycles for the bank to settle and counts div8 over 256 reference cycles. The count is registered, so a trial is judged one cycle after its 256 cycles.

| State | Outputs | Leaves when | Next |
|---|---|---|---|
| IDLE | park, pump off, band 8 | synchronised osc_en is high | START |
| START | park | 30 reference cycles have passed | WAKE |
| WAKE | park | the div8 count changes | SETTLE |
| SETTLE | park, trial code | 16 cycles have passed | COUNT, or ACQUIRE after a retry or with the manual band |
| COUNT | park, trial code | 256 cycles have passed and the count is plausible | SETTLE for the next bit, ACQUIRE after the LSB |
| COUNT | park | the count is outside 650 to 880, or moved by under 3 from the last trial | FAILED (cal_fail) |
| COUNT | park | 256 cycles have passed and one or two cycles' div8 advance was outside 1 to 5 | SETTLE to count the same code again, or FAILED (cal_fail) at the fourth such trial of a calibration |
| COUNT | park | a third cycle with a div8 advance outside 1 to 5 | FAILED (cal_fail) at once |
| COUNT (recount) | park | 256 cycles have passed | SETTLE toward the retry band, or FAILED |
| ACQUIRE | released, pump on | 128 consecutive cycles with phase_wide low | LOCKED (locked, cal_done) |
| ACQUIRE | released, pump on | 600 cycles (6 µs) have passed, first time | SETTLE toward the retry band, or COUNT to measure the selected band first |
| ACQUIRE | released, pump on | 600 cycles have passed after the retry, or no neighbour exists | FAILED (cal_fail), loop left running |
| LOCKED | released, pump on | 4 consecutive wide cycles | LOCKED with locked low and lock_lost set, locked again after 128 clean cycles |
| any but IDLE | | 32 reference cycles with no div8 change in WAKE, SETTLE, COUNT or ACQUIRE | FAILED (cal_fail), parked |
| any but IDLE | | CTRL.restart | START |
| any | | CTRL.enable low, or a rise of CTRL.enable arriving as a toggle | IDLE |

After a failure found by the counts or the watchdog the loop stays parked with the pump off, because the oscillator cannot be trusted. After a failure to lock the loop is left running in the last band, so the monitor can still measure and flag its frequency. With CTRL.manual_band set the search is skipped, the band is BAND.override, and a lock timeout ends in cal_fail with no retry.

### Band search decision

A trial keeps its bit when its div8 count exceeds 764. One count is 3.125 MHz of oscillator frequency, 768 counts is exactly 2.4 GHz, and a band step is about 22 MHz, so 764 lies half a step below the target. A plain threshold of 768 would always end on the lowest code still above 2.4 GHz, which can be a whole step high. With 764 the chosen band lies within half a step plus one count (14 MHz) of 2.4 GHz at park, which keeps the lock point within about 0.22 V of park.

### Oscillator checks

The oscillator is judged by its count and not only by the presence of div8. The earlier cells' CML divider free-ran with the tank still, and the feedback buffer and TSPC stages follow such a ring at fast and typical, so div8 could toggle while the oscillator is dead. Today's cells stand still with the tank still (doc/notes/divider-free-running-chain.md), and the checks below hold either way. Every trial's count must lie between 650 and 880, which covers every band at every corner (about 669 to 856), and every trial after the first must differ from the one before by at least 3 counts. Consecutive trial codes differ by at least one LSB, about 6 to 8 counts, while a free-running divider gives the same count to within one. A missing div8 is caught by the watchdog 32 reference cycles after the start-up wait. A trial in which one or two reference cycles' div8 advance lies outside 1 to 5 is counted again, and the fourth such trial in one calibration ends in cal_fail, parked. A reference gap inside a trial therefore costs a trial's time instead of moving the search by up to 12 counts, and the repeats add at most 8.2 µs to a calibration. A gap gives one such cycle, so a third one in a trial means that div8 itself is wrong, and the trial ends in cal_fail at once. A divider free-running between about 550 MHz and 1.5 GHz advances 6 to 15 states a cycle and fails this way within a few cycles of the first trial's count. Below that its count lies outside 650 to 880 or does not move between trials. The free_divider_fast case run by hand at rates from 290 MHz to 1.5 GHz on this logic gave cal_fail 6.97 µs after enable at 290 MHz, 4.23 µs from 360 to 500 MHz and 1.73 µs from 600 MHz to 1.5 GHz.

### Retry direction

Every trial stores its count with its code. After a lock timeout the retry takes its direction from the count of the selected code itself. A count of 768 or more sends it to the next code (lower frequency), and a smaller count to the previous one. The selected code was never counted when every bit was dropped (code 0), and it is then measured again before the decision. Taking the direction from the last trial's count sends the retry away from 2.4 GHz whenever the last bit was dropped.

### Lock timeout

Acquisition takes up to about 2 µs when the phase at release is unfavourable, and qualification takes 1.28 µs, so the timeout is 6 µs. A cold start with one retry and a recount still fits in 25 µs (1.3 µs start, 10.9 µs search, 6 µs timeout, 2.7 µs recount, 3.3 µs second acquisition).

## Frequency monitor

The reference side ends a window every MON_WINDOW reference cycles by flipping a toggle, and loads the window length and bounds for the next window at that moment. The feedback side counts fb_clk cycles between changes of the synchronised toggle and returns the count with a toggle of its own. The reference side stores it in MON_COUNT and raises freq_err when it lies outside the bounds that the window started with. A locked loop gives MON_WINDOW exactly, or one count either side when the two clocks' edges coincide.

Windows are judged only when the loop has been released for good, which is in LOCKED and after a failure to lock. The condition must hold at every reference cycle from the window's start until its answer arrives, so a window that spans the search, a restart or CTRL.enable off and on is stored but never flagged. A window is also not judged when MON_WINDOW, MON_LOW or MON_HIGH in the reference domain differ at its end from those it started with, so the three may be written in any order while locked. A window that ends before the answer to the previous one has arrived counts as zero and is flagged, so a dead feedback clock cannot hang the monitor.

| A window is judged when | Otherwise |
|---|---|
| the loop was in LOCKED, or failed to lock and left running, at every cycle from the window's start to its answer | stored in MON_COUNT, not judged |
| MON_WINDOW, MON_LOW and MON_HIGH in the reference domain at the window's end equal those it started with | stored in MON_COUNT, not judged |

The feedback side also counts fb_clk cycles since the last change of the synchronised reference toggle. After MON_TIMEOUT cycles (at least 48, against the toggle's 8 cycles) it raises ref_lost, which it clears when the toggle moves again. STATUS.locked reads low while ref_lost is high, since the reference domain is frozen then. The timeout is held in reset while osc_en is low, and the sticky ref_lost is set only while osc_en is high, so a disabled loop raises no ref_lost.

## Registers

Addresses are byte addresses on the 6-bit APB address, 16 bits a register. Addresses not listed read 0 and ignore writes.

| Address | Register | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 enable | RW | 0 | powers up and runs the sequence |
| | | 1 restart | W | 0 | writing 1 restarts the search, reads 0 |
| | | 2 manual_band | RW | 0 | skips the search and uses BAND.override |
| | | 3 irq_enable | RW | 0 | drives irq from the sticky STATUS bits |
| 0x04 | BAND | 3:0 override | RW | 8 | band code used with manual_band |
| | | 7:4 selected | R | 8 | band code in use |
| 0x08 | STATUS | 0 locked | R | 0 | lock qualified and held, 0 while disabled, before the reference domain has taken the latest enable, or while ref_lost is high |
| | | 1 cal_done | R | 0 | the search and first lock have completed, 0 while disabled or before the reference domain has taken the latest enable |
| | | 2 cal_fail | W1C | 0 | watchdog, implausible count or failed lock |
| | | 3 lock_lost | W1C | 0 | four consecutive wide cycles after lock |
| | | 4 freq_err | W1C | 0 | a judged monitor count outside the bounds its window started with |
| | | 5 ref_lost | W1C | 0 | no reference toggle for MON_TIMEOUT feedback cycles while osc_en is high |
| 0x0C | MON_WINDOW | 12:0 | RW | 1024 | window in reference cycles, held to 16 to 4096 on write |
| 0x10 | MON_LOW | 15:0 | RW | 1022 | lowest accepted count |
| 0x14 | MON_HIGH | 15:0 | RW | 1026 | highest accepted count |
| 0x18 | MON_COUNT | 15:0 | R | 0 | last window's count |
| 0x1C | MON_TIMEOUT | 15:0 | RW | 64 | feedback cycles without a reference toggle, at least 48 on write |
| 0x20 | SEARCH_COUNT | 11:0 | R | 0 | last div8 count of the search or recount |

A sticky bit is set by its event and cleared by writing 1 to it. An event in the same cycle as the write wins.

## Verification

The logic bench (`benches/logic.py`, `make logic`) builds `mazik_ctrl` with a SystemVerilog testbench in Verilator and runs each case from reset. The testbench closes the band search and lock loops around an oscillator whose bands come from the model's fits at each corner (`tests/cases/oscillator_CORNER.json`). Each table records the SHA-256 of every input that made it, which are the cells that the oscillator deck simulates, `netlist/vco.sp`, the coil model, the bank's drawing and extraction scripts, `mazik/vco.py`, the model's table code and the corner's settings. The bench refuses a table whose inputs have changed since and names the changed input, and `make oscillator-tables` remakes the three tables from the extracted bank. The oscillator starts only after its full start-up delay (1 µs of bias after bias_en and 0.3 µs after osc_en). While parked it runs at its band's park frequency. Once released, its phase error and frequency error follow a critically damped loop that settles in about 2 µs, held inside the band's tuning range, so a band that cannot reach 2.4 GHz keeps phase_wide high. phase_wide rises 0.5 ns after a reference edge when the phase error exceeds 1 ns.

| Case | What it checks | Design review row |
|---|---|---|
| cold_start_typical, _slow, _fast | lock within 25 µs on each corner's bands, the code the search rule gives, no flag | 12 |
| below_band | 2.4 GHz 3.5 MHz below code 6, which is kept | 12 |
| below_band_half_step | code 6 at 2.422 GHz and code 7 at 2.3995 GHz, code 7 chosen | 12 |
| retry_direction | code 6 selected after code 7 was dropped, and code 6 cannot tune, so the retry must go to 7 | 12, 14 |
| retry_recount | every bit dropped and code 0 cannot tune, so code 0 is counted and the retry goes to 1 | 14 |
| slow_acquisition | half a cycle of phase error at release and a slower loop, 3.2 µs to lock with no retry | 13 |
| delayed_oscillator | oscillator 0.2 µs later than its budget, osc_en 1 µs after bias_en, the first trial ending 2.73 to 2.82 µs after the first div8 edge, calibration still succeeds | 15 |
| dead_oscillator | cal_fail and irq within 2.5 µs, loop parked | 9 |
| free_divider, free_divider_fast | div8 free-running at 290 and 360 MHz and fb_clk at a third of that, whatever the code, cal_fail within 8 µs (at 6.97 and 4.23 µs) | 25 |
| free_divider_cml | div8 free-running at 1.3 GHz and fb_clk at 433 MHz, the rates at which the chain follows a 5.2 GHz ring at fast on transistors, cal_fail within 8 µs | 39 |
| reference_held | reference stopped before enable, bias_en and osc_en high, ref_lost and irq | 9 |
| reference_stop | reference stopped after lock, ref_lost and irq, locked cleared | 9 |
| miss_fast_0p1, _1, miss_slow_0p1, _1 | every band 0.1% or 1% beyond 2.4 GHz at its window's end, cal_fail and then freq_err | 3 |
| wide_after_lock | three wide cycles tolerated, four raise lock_lost and irq, relock after clearing | 3 |
| monitor_reprogram | MON_WINDOW, MON_LOW and MON_HIGH written together while locked to 100 and to 4096 with no clear afterwards and no freq_err, bounds below and above the count | 37 |
| quiet_lead, quiet_zero, quiet_lag | fb locked at -50, 0 and +50 ps for 10^4 cycles with no flag | 8 |
| registers | reset values, every register written and read, limits on write, write-1-to-clear, irq masking | |
| reset_in_search | reset during the second trial, outputs at reset values, then a full cold start | |
| restart | CTRL.restart after lock, a new search and lock | |
| manual_band | a reachable override band locks with no search, code 15 ends in cal_fail and freq_err | |
| stopped_disable | reference stopped after lock, then CTRL.enable cleared and STATUS cleared: STATUS stays 0, no irq, parked with the pump off throughout | 36 |
| stopped_reenable | as stopped_disable, then enabled again with no reference: never released, locked and cal_done low, ref_lost raised again | 36 |
| stopped_return | as stopped_reenable, then the reference returns: lock only after a full band search (over 11 µs), no flag | 36 |
| restart_in_window | a 4096-cycle window with bounds 4094 to 4098, CTRL.restart 3 µs after a window's end, the window across the relock counted outside the bounds and not judged, the next window judged clean | 38 |
| enable_in_window | as restart_in_window with CTRL.enable off for 2 µs and on again | 38 |
| div8_states | each of the 256 states of the div8 counter set through the simulator and clocked, all reach the legal sequence within 13 edges and then follow it | 39 |
| div8_upset | one bit of the div8 counter flipped through the simulator after lock to a state outside the sequence, the counter back in it within 0.1 µs, and a calibration after CTRL.restart locks on the expected band | 39 |
| reference_gap_1 to _40 | 1, 2, 3, 4, 5, 7, 10, 20 and 40 reference edges missing during the first trial, whose code 8 lies 2.4 counts below the threshold, the search still ends on code 7 with no flag | 40 |

The free-running rates of div8 and fb_clk are the parameters FREE_DIV8_HZ, FREE_FEEDBACK_HZ, FREE_FAST_DIV8_HZ, FREE_FAST_FEEDBACK_HZ, FREE_CML_DIV8_HZ and FREE_CML_FEEDBACK_HZ at the top of `benches/logic/logic_tb.sv`. On transistors the feedback chain stands still with the tank still (doc/notes/divider-free-running-chain.md), which the dead_oscillator case covers. Driven by a 4.4 to 5.2 GHz ring the chain follows at fast and typical, and free_divider_cml runs div8 at the faster end, 1.3 GHz. The rates of 290 and 360 MHz are not measured and stand for a slower ring. The testbench samples the Johnson state without the metastability or timing errors that a div8 domain run beyond its timed rate would show.

In the reference_gap cases a gap of 5 or 10 edges aliases into an advance of 1 to 5 and is not seen. The trial's count then moves by at most 2, which leaves code 8 below the threshold here, and the search ends on code 7 as without the gap. Every other gap length is seen and the trial counted again once, which the first release shows 2.73 µs later.

The reset test (`benches/reset.py`, `make reset`) runs `mazik_ctrl` in Icarus with every input unknown during reset and all four clocks running, and counts output bits that are not 0 or 1 at the end of reset and after release. It then resets the design three more times with one of ref_clk, fb_clk and div8 stopped during and for 0.5 µs after reset. It counts as a miss a domain whose reset is released with no clock, the loop not parked at band 8 with no ref_clk, and a domain still in reset 0.2 µs after its clock returns. It prints stopped_clock_misses and fails when it is not 0.

| Run | Result | CPU time |
|---|---|---|
| logic bench, `signoff sim signoff/mazik.toml logic --corner typical -j 1 --out build/sim/logic` | 471 checks, 0 failures | 34 s, of which about 15 s the cases and the rest the Verilator build |
| reset test, `signoff sim signoff/mazik.toml reset --corner typical -j 1 --out build/sim/reset` | 0 unknown output bits, 0 stopped-clock misses | 0.1 s |
| logic bench with `tests/faults/band_search_sign.patch` applied to a copy, through `signoff sim` | 214 failures out of 471 checks | 33 s |
