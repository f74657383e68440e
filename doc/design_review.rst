Design review
=============

Before design work the plan was read against the specification, and concrete cases were worked through it by hand and by arithmetic, with no circuit simulation. Rows 1 to 11 come from that first review, and rows 12 to 15 from a second reading of the same plan. Rows 16 to 25 come from a review of the first transistor loop as built, with its sign-off run repeated on a second machine. Each finding holds for the plan as written, and the fix in the table is the one the design follows. No limit was eased. The last column names the test or run that covers the finding and says whether it exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The filter gave a 2 MHz crossover, but the bandwidth row judges the closed-loop -3 dB point, which came to 3.05 MHz with 1.6 dB of peaking, and further out with R1 high at slow.
     - Filter resized for a 2.0 MHz closed-loop bandwidth at the lock point's gain (Icp 100 µA, R1 32 kΩ, C1 16 pF, C2 1.2 pF, -65 MHz/V). Icp comes from a voltage across a res_high_po matched to R1.
     - Model bench rows bandwidth and phase_margin at every corner (exists). The filter values are in cells/lf.sp, re-centred under row 16 (exists).
   * - 2
     - medium
     - C2 left out the varactors' gate capacitance, which sits on vctrl because the tank is AC ground at loop frequencies. Phase margin fell to 47 to 50° at fast.
     - C2 counts the varactors, their wells and the pump output, and MIM makes up the rest.
     - The vco bench prints vctrl's capacitance at both window ends from an AC run, and the model bench uses it (exists). phase_margin at fast (exists).
   * - 3
     - high
     - phase_wide sampled UP or DN late, so a leading feedback clock was never seen. A band a few MHz fast was declared locked and cal_fail never rose.
     - phase_wide latches when UP or DN is wider than about 1 ns, each compared with its own delayed copy.
     - benches/pfd_block.py with fb leading and lagging by 0.3, 1.5 and 5 ns (exists, hand run). Logic bench cases miss_fast_0p1, miss_fast_1, miss_slow_0p1 and miss_slow_1, which end in cal_fail, and wide_after_lock (exist).
   * - 4
     - high
     - A band reached only 0.75 step about park, less than the search residual, and band_overlap fell to 31% at slow.
     - LSB of 40 fF from one unit cell, band range of at least 2.5 steps at typical and 2.2 at slow, and the search counts div8.
     - vco bench band_overlap at every corner (exists, schematic; the extracted bank is to come). make cold-start-sweep and make temperature-ramp (exist). The ramp loses lock from either end of the range, recorded in doc/corners.md and listed in signoff/pending.
   * - 5
     - high
     - The varactor tunes near vctrl = \|Vtp\|, but the window was 0.35 to 1.35 V with park at 0.85 V, so the reach above park was 6 to 14 MHz.
     - Window from 0.45 V to VDD - 0.3 V, and park from a pfet_01v8 replica in the bias cell, which follows the C-V centre.
     - vco bench prints every band at both window ends and at park, and the reach on each side (exists).
   * - 6
     - high
     - The loop bench's 1 ns step moved vctrl by 0.3 to 0.6 V, past the pump's compliance, so the model comparison measured nonlinearity.
     - The comparison uses a 0.2 ns reference step toward the window centre after the 1 ns acquisition has settled, and vctrl's extremes are printed.
     - loop bench (exists; model_agreement waits for the model).
   * - 7
     - medium
     - The static phase error was budgeted at typical. At slow the on-time grows to about 480 ps, giving 32 ps.
     - On-time of at most 300 ps at slow, UP/DN mismatch of 2.5% at 3σ by device area, and terms for the amplifier offset and path skew.
     - Pump bench static_phase_error with 20 samples at every corner (exists). benches/pfd_block.py and the model bench print the on-time (exist).
   * - 8
     - medium
     - With the reference synchronised into fb_clk as a level, a locked loop sampled it at the same phase every cycle and raised ref_lost.
     - Every crossing between same-rate clocks sends a toggle of the clock divided by 16, and MON_TIMEOUT is at least 48.
     - Logic bench cases quiet_lead, quiet_zero and quiet_lag, with fb locked at -50, 0 and +50 ps for 10^4 cycles, and the monitor bench row monitor_quiet (exist).
   * - 9
     - medium
     - Each watchdog needed the clock that was missing, so a missing reference or a dead oscillator hung the sequence.
     - Bias and oscillator enables run on pclk, a reference-domain watchdog raises cal_fail, and every count handshake has a timeout.
     - Logic bench cases reference_held, dead_oscillator and reference_stop, and the monitor bench row monitor_reference_stop (exist).
   * - 10
     - medium
     - Only the reference had a buffer in front of the PFD, so the ports differed by a buffer delay of about 100 ps.
     - The PFD has identical buffers on ref and fb, and the lock rows are measured between the buffered edges.
     - benches/pfd_block.py prints both path delays (exists). The loop bench measures at ref_clk and fb_clk (exists).
   * - 11
     - medium
     - The planned benches took 30 to 50 minutes on 8 cores, mostly in forty kit receivers.
     - Each spine ends in one sky130_fd_sc_hd__clkinv_8 standing for its receivers.
     - netlist/spine.sp (exists). CI time is recorded with each landing.
   * - 12
     - high
     - The band search keeps a bit only when the count exceeds 768, so it ends on the lowest code still above 2.4 GHz. With code 6 at 2.422 GHz and code 7 at 2.3995 GHz, the search picks code 6, 22 MHz high, and the lock point sits 0.34 V above park. Calibrated hot and cooled to -40 °C at 1.71 V, vctrl would need 1.44 V against a window end of 1.41 V.
     - The decision is offset by half a step, so a bit is kept when the count exceeds 764.
     - Logic bench cases below_band and below_band_half_step, and make cold-start-sweep with 2.4 GHz at 24 places between bands (exist).
   * - 13
     - high
     - The 3 µs lock timeout is shorter than acquisition plus qualification (2 µs and 1.28 µs), so a good band can be dropped for a worse neighbour and end in cal_fail.
     - The timeout is 6 µs, which still fits one retry in 25 µs, and the cold-start bench sweeps the phase at release.
     - Logic bench case slow_acquisition (3.25 µs to lock with no retry), and make cold-start-sweep over 16 release phases (exist).
   * - 14
     - high
     - The retry takes its direction from the last count, which belongs to the last trial code. When the last bit was dropped, the selected code is the other one, so the retry moves away from 2.4 GHz (code 6 selected at 2.418 GHz, retry to code 5 at 2.440 GHz instead of code 7 at 2.396 GHz).
     - Each trial's count is stored with its code, and the retry uses the selected code's own count, measuring that code again where it was never counted.
     - Logic bench cases retry_direction and retry_recount (exist).
   * - 15
     - high
     - The oscillator watchdog expires 320 ns after enable, before a healthy oscillator answers (1 µs of bias, 0.3 µs of start-up, plus the divided toggle and synchroniser).
     - The 32-cycle watchdog starts when the 1.3 µs start-up wait has ended, and the logic bench's oscillator model carries the full start-up delay.
     - Logic bench case delayed_oscillator, and every cold start of the logic bench, whose oscillator model starts 1.3 µs after enable (exist).
