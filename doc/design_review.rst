Design review
=============

Before design work the plan was read against the specification, and concrete cases were worked through it by hand and by arithmetic, with no circuit simulation. Rows 1 to 11 come from that first review, and rows 12 to 15 from a second reading of the same plan. Rows 16 to 25 come from a review of the first transistor loop as built, with its sign-off run repeated on a second machine. Rows 19, 20 and 23 were run again once the bank was drawn, on its extraction. Rows 26 to 45 come from a review of the complete first sign-off, with its whole run repeated on a slower machine, the control logic read by a digital designer, and the figures traced to their simulations. Rows 46 to 52 come from a review of the oscillator's range work, with its whole run repeated in a clean clone and the oscillator and model benches run at conditions outside the corners and crossings. Rows 53 to 57 belong to the tracking path's plan and are not listed here yet. Row 58 comes from the pump bench's runs at the PFD's pins. Each finding holds for the plan as written, and the fix in the table is the one the design follows. No limit was eased. The last column names the test or run that covers the finding and says whether it exists yet.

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
     - Loop bench row model_agreement at every corner, with vctrl's extremes among its figures (exists).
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
     - Logic bench case slow_acquisition (3.21 µs to lock with no retry), and make cold-start-sweep over 16 release phases (exist).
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
   * - 16
     - high
     - The measured loop gain was 1.88, 1.52 and 2.32 times the plan's at typical, slow and fast (oscillator about -100 MHz/V against -65, and a factor of about 1.2 from the PFD), so the closed-loop bandwidth was about 3.6, 3.0 and 4.3 MHz against 1.4 to 2.8 MHz.
     - Icp stays at 100 µA and the filter's impedance is scaled (R1 20 kΩ from four of the pump's Rcp units, C1 26 pF, C2 2.0 pF in all). A first scaling to 17 kΩ, 30 pF and 2.3 pF left the bandwidth at 1.32 MHz at slow_passives_low, so it was scaled again by 1.18 (doc/notes/loop-recentring.md). The PFD's extra gain came from the reset NAND, which is slower when both flip-flops set together, so the later pulse was 7 to 8 ps narrower away from zero. The charge slope is now measured at each corner and the model uses it (doc/notes/pump-gain.md).
     - Model bench rows bandwidth and phase_margin at every corner, and by hand at the four crossings (exist). Pump bench figures pump_gain_ua_per_rad and the charge sweep (exist). Loop bench row model_agreement at every corner (exists).
   * - 17
     - high
     - The PFD block bench showed about -2.3 fC a cycle at zero phase error and the fast loop settled with a steady -40 ps, about 23 ps of static phase error before mismatch.
     - Measured source by source (doc/notes/pump-static-offset.md): path skew, dummies, current mismatch, the replica and injection each gave under 0.2 fC, while the PFD's own waveforms replayed into the pump gave -1.93 fC, because both switches of a pair were off together at the edges. The output drivers are now skewed so that each pair overlaps, the load dummies follow the pump's switches, and the PFD's timing devices were widened against mismatch (doc/notes/pfd-mismatch.md).
     - Pump bench row static_phase_error with 20 seeds at every corner (exists). The loop bench's lock_error (exists).
   * - 18
     - medium
     - The specification asks for a tri-state PFD with a reset delay, but the reset path had no added delay, so the on-time was the logic depth alone, shortest at fast.
     - Two inverters between the reset NAND and the reset driver. The on-time is 219, 270 and 166 ps at typical, slow and fast, and both pump currents reach 95% of Icp before reset at fast (doc/notes/pfd-reset-delay.md). At the ss cold crossing the on-time is 307 ps, over the 300 ps budget, which is listed.
     - Pump bench charge against phase error from -50 to +50 ps in 5 ps steps, with its slope and largest deviation from a line, in a hand run at each corner (`make pump CORNER=C`, exists). The sign-off pump run no longer makes the sweep, which no row reads. The model bench prints the on-time at every corner and crossing (exists).
   * - 19
     - medium
     - vctrl carried a band of about 90 mV peak to peak before the pump was enabled, and its frequency was never measured.
     - The band was at twice the oscillator frequency, coupled through the varactor wells. The wells now reach vctrl through 2.1 kΩ with 0.5 pF to ground inside the bank, which brought the ripple at 2f0 at fast from 77 mV to 3.0 mV peak (doc/notes/vco-vctrl-ripple.md).
     - vco bench figures vctrl_ripple_2f0_mv and vctrl_ripple_f0_mv at every corner and crossing. Pump bench ripple at the first three reference harmonics and spur_dbc (exist). Loop bench figures for vctrl's ripple at 100, 200 and 300 MHz and at 4.8 GHz in the locked window (exist). On the extracted bank the vco bench gives 0.63, 0.25 and 1.11 mV at 2f0 at typical, slow and fast, and 0.36 to 0.70 mV at the crossings (doc/notes/vco-vctrl-ripple.md).
   * - 20
     - high
     - Device voltages over the cycle exceeded the 1.8 V devices' rating of 1.95 V: at fast the varactor's oxide saw about 2.1 V, and an off bank switch's drain about 2.3 V.
     - Off plates are held at half of vdd through a filtered divider, the window's top is the lower of vdd - 0.3 V and 1.40 V, the band lines are decoupled, and the varactors (118 µm) and fixed capacitor (0.17 pF) were resized to keep the band rows and the reach (doc/notes/vco-device-voltages.md). The largest oxide voltage is now 1.933 V at fast, and the tail's swing is not limited.
     - vco bench figures max_oxide_v, max_drain_v, max_junction_v and max_forward_v, with the device named, at every corner, and at the four crossings in doc/corners.md (exist). On the extracted bank the largest oxide voltage is 1.947 V at fast (bit 0's switch when on) and 1.940 V at fast_passives_high (doc/notes/vco-device-voltages.md).
   * - 21
     - high
     - The loop bench timed out at 25 minutes at all three corners on a second machine of the same kind.
     - CPU was measured block by block (doc/notes/loop-bench-time.md). The device models' evaluation is most of it and no block dominates, so no device was removed. The bench now drives ngspice in pipe mode and runs one transient: the pump is on from the start, the reference steps 0.2 ns with vctrl 10 mV off lock so that both push toward the window centre, and the run ended when ten edge errors spanned less than 10 ps. The same transient serves the lock rows, power and the model comparison. The run went from about 150,000 to about 40,000 time points. Lock is now judged as row 32 says, which runs the response for 65 to 75 cycles (about 66,000 to 76,000 time points).
     - The loop bench's CPU time at every corner, printed as a figure and recorded in doc/signoff.md (exists). The whole transistor loop fits in its time, so the two-run alternative is not used.
   * - 22
     - medium
     - The CML divider carried 0.5 fF more on i_n than on i_p so that a simulation left the balanced state, a systematic I/Q asymmetry in the product cell.
     - The cell is symmetric, and the benches start it with a 1.5 fC kick drawn from i_n after the operating point.
     - Divider bench rows iq_phase and iq_duty with 20 seeds at every corner (exist). Both are met at every corner on signoff's seeds and on a second draw of 20 seeds (row 31).
   * - 23
     - medium
     - Corner crossings were not run, and one crossing left the highest band with less margin over 2.46 GHz than any sign-off corner.
     - benches/crossings.py runs the shortest bench of a block at the four crossings of the specification's ranges, and make crossings writes doc/corners.md. The park replica's temperature coefficient was reduced so that the reach holds cold and hot.
     - doc/corners.md holds hand runs of the vco bench on the extracted bank, with the fixed MIM trimmed so that the least highest-band margin is 8.8 MHz at slow_passives_low (8.5 MHz on the schematic of the same cells, doc/notes/bank-extracted-trim.md), and hand runs on the schematic and the model bench at the four crossings (exist). The pump and monitor benches were run by hand at slow_cold and fast_hot (doc/notes/pfd-reset-delay.md, doc/behavioural_loop.md). The divider and loop benches are not run at the crossings yet, and jitter and supply jitter missed at all four crossings in the model bench's hand runs on the earlier bank. Both are listed.
   * - 24
     - medium
     - The output buffers biased their first inverters from an always-on threshold replica, so about 3 mA flowed while the PLL was disabled and the outputs sat at intermediate levels.
     - The replica is gone. Each first inverter takes its bias from its own output through 10 kΩ and a switch, and a sensor on ib_buf opens the switches and pulls the inputs to opposite rails while the bias is off. The CML divider also switches off its clock common-mode string (doc/notes/buffer-disabled-state.md).
     - `make standby CORNER=C` prints the whole PLL's supply current while disabled, averaged over the second half of a 1 µs run from valid held states, by hand at each corner (exists). No row judges it, so it left the model bench (doc/notes/buffer-disabled-state.md).
   * - 25
     - medium
     - With the tank still, the CML divider free-runs, so div8 toggles and the oscillator watchdog passes a dead oscillator.
     - The logic judges the oscillator by its count: every trial count must lie within 650 to 880 and differ from the previous trial's by at least 3, else cal_fail.
     - Divider bench figure free_running_mhz on transistors without mismatch, now 0 at every corner with the divider's widened clock couplings (doc/notes/divider-free-running.md), and the logic bench cases free_divider and free_divider_fast (exist).
   * - 26
     - high
     - At the hot crossing with the passives low (ss, 1.71 V, 125 °C, coil Q 8) the oscillator leaves its current-limited regime. The model bench in signoff/crossings.toml gives an amplitude of 0.99 V, a slope against tail current of -358 kHz/µA, 675 kHz of pushing and -82 dBc/Hz at 1 MHz free-running, so jitter is 10.7 ps and supply jitter 9.3 ps (estimates). At slow_cold jitter is 7.4 ps and supply jitter 9.6 ps.
     - The tail mirror's gate is low-passed (1.5 MΩ into 20 pF, 3.3 to 5.2 kHz) and so is the tail cascode's (1.2 MΩ into 1.6 pF, 32 to 47 kHz), which keeps the bias cell's flicker and the supply out of the tail, and the vco bench prints the amplitude against a replica of one pair block's VSG - VDSAT less 50 mV and the tail's least margins over a cycle (doc/notes/vco-tail-gate-lowpass.md, doc/notes/vco-amplitude-rule.md). The amplitude is still over the replica's limit at typical, slow, fast, slow_passives_low and fast_hot, since a static tail current cannot cover the resistor corners, and the amplitude loop that would hold it is not built (amplitude_loop in signoff/pending). A start-up trim searched by the sequencer with a peak detector was tried and held back: it left the lock band over the limit at slow and the hot crossings and raised the gate-oxide stress over 1.95 V at fast (doc/notes/vco-amplitude-trim.md). The tail margins hold everywhere, the least 75 mV at fast_passives_high.
     - Rows jitter and supply_jitter of signoff/crossings.toml at slow_cold and slow_passives_low (exist, met). vco bench figures amplitude_v, amplitude_max_v, amplitude_limit_v, mirror_margin_v and cascode_margin_v at every corner, and make crossings at the four crossings (exist).
   * - 27
     - high
     - The free-running noise at 1 MHz is -110, -97 and -96 dBc/Hz at typical, slow and fast, because bias and tail flicker reach the frequency through a slope of 17, 80 and 82 kHz/µA. The jitter row fails at slow and fast (1.79 and 1.73 ps on today's cells).
     - The tail gates' low-pass of row 26, bypassed for at least the first microsecond after enable (1.07, 1.46 and 2.03 µs at fast, typical and slow). Free-running noise at 1 MHz is -122.2, -118.5 and -121.4 dBc/Hz at typical, slow and fast and -111.7 and -112.0 at slow_cold and slow_passives_low (model bench, estimates). The slope against tail current is unchanged by the filters (12.9, 78.2 and 77.2 kHz/µA, and 460 and -360 at the two crossings), so it stays over the plan's 30 kHz/µA except at typical, and the filters only keep the tail's noise away from it.
     - Model bench row jitter at every corner and crossing, with free_running_1mhz_dbc, tail_sensitivity_khz_per_ua and pushing_khz printed (exist, jitter met).
   * - 28
     - high
     - Calibrated at -40 °C, lock is lost at 55 °C, and calibrated at 125 °C it is lost at 90 °C (model, typical process, 1.71 V), because the bands drift 62 to 128 MHz, more than one band's range.
     - To come. The tracking path of the plan, sized from the drift measured once row 26 is mended.
     - make temperature-ramp (exists, loses lock). Rows ramp_reserve, ramp_bandwidth_low and ramp_bandwidth_high in signoff/mazik.toml (to come with the ramp bench, listed in signoff/pending). The ramp at ss, tt and ff and both supply ends with the tracking path, and the tracking range on transistors at -40 and 125 °C (to come).
   * - 29
     - medium
     - The highest band clears 2.46 GHz by 8.8 MHz at slow_passives_low, about 32 fF a side of tank capacitance, while the tank's wiring is estimated at 15 fF a side and the core is not drawn. The crossings configuration now gives 2.468 GHz there, 7.7 MHz over the row, since the divider's wider clock couplings load the tank a little more.
     - The tank's wiring was estimated from a floorplan of core, bank, coil and divider at 35 fF a side and 1.7 fF across, and a trial bank with the tracking budget, taller units and a 1.872 nH coil held every band end 1.5% beyond its row at the seven corners and crossings. It is not in the design, because the start-up gain at slow fell to 2.34 with it (doc/notes/tank-tracking-budget.md, band_ends_budget in signoff/pending).
     - Rows band_low and band_high of signoff/mazik.toml and signoff/crossings.toml (exist, met with less than 1% to spare at slow_passives_low, band_high missed at slow_passives_split and listed, row 49).
   * - 30
     - high
     - The whole .ci/run took 51.7 minutes and 257 minutes of user CPU on the slower machine's 8 cores, so a 2-core machine would pass CI's 120 minutes.
     - Every bench was timed by its runs and cut where its rows allow, as doc/signoff.md records. The pump and divider samples start from their own operating point with shorter runs, the monitor's oscillator fit runs 30 short points, the vco bench runs in one session and stops each transient at 20 cycles, the model bench runs only the bands that its searches select, and the flow pads its cells so that routing converges. The loop bench then started at half its earlier step and the model bench's kicks moved closer together, and a third halving of the loop's start was tried and not taken (doc/notes/ci-cpu.md). The whole run is still over half the earlier CPU after these three attempts, listed as ci_cpu in signoff/pending.
     - doc/signoff.md, with the user CPU and wall time of a whole .ci/run before and after on one machine and each bench's CPU at each corner (exists).
   * - 31
     - medium
     - The I/Q row passes on signoff's seeds at -2.84 to 2.76° at slow, while another draw of 20 seeds gave 3.35°.
     - The divider and its buffers were resized where a breakdown of the spread by device group pointed (doc/notes/divider-iq-margin.md, attempt 23): first inverters of 24 by 24 µm, second inverters of 24 by 12 µm, the buffer stage at 0.8 mA with 675 Ω loads and a 12 µm pair, the divider's load resistors at four times their area and its clock couplings of 15 by 15 µm. On signoff's seeds the I/Q error is -2.09 to 2.23, -2.21 to 2.31 and -1.71 to 2.17° at typical, slow and fast, and on seed 31 -2.24 to 2.28, -2.42 to 2.49 and -2.03 to 2.13°. The divider and buffers draw 1.49 mA more at typical.
     - Divider bench rows iq_phase and iq_duty in signoff/mazik.toml, and make divider-second-draw with its own seed at the three corners, recorded in doc/corners.md (exist).
   * - 32
     - high
     - The loop bench stopped when ten edge errors spanned less than 10 ps, which also happens on the flat top of an overshoot, and when nothing settled it exited 0, so a loop hunting ±40 ps would pass lock_typical and lock_corners.
     - Lock is judged by judge_lock in mazik/loop.py on the ten cycles after a settled window, which must span less than 10 ps, move by less than 3 ps along a fitted line and not turn round from the settled window. A run with no judged window after 90 cycles fails the bench (doc/notes/loop-lock-criterion.md).
     - tests/test_loop_measure.py feeds judge_lock hunts of ±40 ps with periods of 2 to 100 cycles, which fail, and an overshoot that settles, which passes. Loop bench rows lock_typical, lock_corners and model_agreement (exist).
   * - 33
     - medium
     - The logic bench judged the band search on oscillator tables made by hand runs, so a later cell or bank change left it at 0 failures on bands that no longer exist.
     - Each table records a SHA-256 of every input that made it (cells, netlists, coil, layout scripts, the deck's code and the corner), and the logic bench refuses a table whose inputs changed, naming the file and the input. make oscillator-tables remakes all three.
     - tests/test_logic_bench.py with changed cell, layout, coil, netlist and deck files in a copy (exists).
   * - 34
     - medium
     - mazik/vco.py put an ideal sink or plain capacitors in place of a cell missing from the netlist and still printed band figures.
     - The stand-ins are gone. The oscillator deck refuses a netlist that lacks one of its cells, naming it, in sign-off and hand runs alike.
     - tests/test_vco_cells.py drops each cell in turn under the sign-off environment, and the vco and model benches must exit non-zero (exists).
   * - 35
     - low
     - The lock plot was titled "schematic" for a run on the extracted bank, and the README, the datasheet and doc/model.md disagreed with their runs on the plots, the free-running rate and the stretch row.
     - The lock plot's title takes its source from the run's netlist, and the plot, the README, the datasheet and doc/model.md were written again from the runs named in them.
     - doc/datasheet.md, generated from its recorded runs, and README's results read against the same runs (exist).
   * - 36
     - high
     - After lock, a reference that stops freezes the reference and feedback domains. CTRL.enable = 0 cannot reach them, ref_lost stays set so the sticky bit and irq return on every pclk cycle, park and pump_en stay released while disabled, and a re-enable before the reference returns resumes in LOCKED with no band search.
     - Each rise of CTRL.enable goes to the reference domain as a toggle, and the sequencer returns to idle on it and sends back an acknowledge. Until the acknowledge arrives, or while osc_en is low, park is forced high and pump_en low at the top, and STATUS.locked and cal_done read 0. The feedback domain's reference timeout has its own reset, held while osc_en is low, and the sticky ref_lost is set only while osc_en is high (doc/notes/logic-stopped-reference.md).
     - Logic bench cases stopped_disable, stopped_reenable and stopped_return (exist). On the earlier RTL they fail 4, 7 and 8 checks.
   * - 37
     - medium
     - The monitor judges a window's count against bounds loaded at that window's end, so reprogramming window and bounds together while running raises freq_err. The bench hides it by clearing the sticky bits after its writes.
     - A window is judged only when MON_WINDOW, MON_LOW and MON_HIGH at its end equal the values it started with, so it is judged against its own bounds (doc/notes/logic-monitor-bounds.md). The bench's clears after its writes are gone.
     - Logic bench case monitor_reprogram, without the clears (exists). On the earlier RTL it fails 1 check.
   * - 38
     - medium
     - A monitor window that spans a restart is judged and flagged, though doc/control.md says such a window is never judged.
     - A window is judged only when the loop stayed locked from its start until its count came back, and a pending judgement is dropped when lock falls (doc/notes/logic-window-relock.md).
     - Logic bench cases restart_in_window and enable_in_window with a 4096-cycle window (exist). On the earlier RTL each fails 3 checks.
   * - 39
     - high
     - The div8 Johnson counter is not self-correcting, so a single-bit upset can leave it in a cycle that only presetn leaves. The SDC times fb_clk and div8 at 120 and 360 MHz, while the CML stage free-runs at 4.3 to 5.2 GHz with the tank still.
     - The counter's bit 5 takes the majority of bits 4, 0 and 5, so every one of the 256 states reaches the legal sequence within 13 div8 edges (doc/notes/logic-div8-upset.md). On transistors the feedback chain stands still with the tank still at typical, fast and slow_cold, and driven by a 4.4 to 5.2 GHz ring it follows at 1.1 to 1.3 GHz for div8 (doc/notes/divider-free-running-chain.md, make divider-free-running). The SDC keeps div8 and fb_clk at 2.778 and 8.333 ns, 7.6% above the highest band at fast, and states why the free-running rate is not timed (flow/constraint.sdc, doc/flow.md).
     - Logic bench cases div8_states (every state forced in turn), div8_upset and free_divider_cml at 1.3 GHz (exist). On the earlier RTL div8_states and div8_upset fail 2 checks each. Flow rows flow_* at the settled constraints (exist, met).
   * - 40
     - medium
     - A reference gap shorter than MON_TIMEOUT inside a band-search trial changes the trial's count by -3 to +12, which moved the search to the wrong band with no flag.
     - Any reference cycle whose div8 advance lies outside 1 to 5 is flagged. One or two flagged cycles repeat the trial, up to 3 repeats and then cal_fail, and a third flagged cycle in one trial ends in cal_fail at once (doc/notes/logic-reference-gap.md). Gaps of 5 and 10 cycles alias into the accepted range and move the trial's count by at most 2.
     - Logic bench cases reference_gap_1 to reference_gap_40 (gaps of 1, 2, 3, 4, 5, 7, 10, 20 and 40 reference cycles) during the first trial (exist). On the earlier RTL the gaps of 2, 3, 4, 7, 20 and 40 cycles choose band 8 instead of 7.
   * - 41
     - high
     - Covering 154 MHz of drift needs tracking varactors with about twice the main varactor's swing, and their minimum capacitance would lower the top band by 3 to 4%, failing band_high at slow_passives_low.
     - The drift of the searched band at park from -40 to 125 °C is 90 to 125 MHz at ss, tt and ff and both supply ends, against one band's tuning range of 66 to 89 MHz, so the tracking path must cover about 150 MHz with 20% to spare (make drift, doc/corners.md, on today's core, whose amplitude is not yet held). The 0.15 pF budget was tried in the bank and held back with the wiring estimate of row 29.
     - Rows band_low and band_high at the corners and crossings on the extracted bank (exist). make drift (exists). The budget in the tank and the tracking varactors are to come.
   * - 42
     - high
     - An amplitude held within 15% of typical's lies 160 mV beyond the pair's saturation limit at fast and 125 °C, and a start-up gain of 2.5 at ss and 125 °C needs 0.73 V, right at that limit.
     - The vco bench's limit is a replica of one pair block at a quarter of the tail current, gate and drain at the tank's centre, less its VDSAT and 50 mV. The amplitude is over it at five of the seven corners and crossings. Resizing the pair at equal gate area (L of 0.22 and 0.20 µm, eight blocks a side) gained 0.6 to 1.0% of start-up gain against the 6% the trial tank needs (doc/notes/vco-amplitude-rule.md). The trial trim's tail at 112.5% at start-up gave 2.66 at slow on that tank, and was held back for the reasons of row 26 (doc/notes/vco-amplitude-trim.md).
     - Row startup_gain in signoff/mazik.toml and signoff/crossings.toml (exists, met: 2.53 at slow, 3.69 at slow_cold and 3.42 at slow_passives_low). vco bench figures amplitude_v and amplitude_limit_v (exist, over the limit, listed).
   * - 43
     - medium
     - The tracking path's hold knew only the preset, so with the reference stopped after lock nothing would stop the integrator from running v_track to an end.
     - To come with the tracking path. After lock, hold freezes the integrator, driven from not-locked or ref_lost without the reference.
     - Behavioural case with the reference stopped for 1 ms while tracking, then restored (to come).
   * - 44
     - medium
     - The core's drawn row of 10.4 mS counts the coil's loss alone, while the start-up rule counts the bank's and every other load, and the oscillator held 2.54 at slow, 1.6% above 2.5 (2.53 with the widened divider).
     - A start-up gain row of at least 2.5 with every load, at every corner and crossing (vco.startup_gain), now in the locked limits.
     - vco bench row startup_gain in signoff/mazik.toml and signoff/crossings.toml (exists, met at every corner and the three crossings).
   * - 45
     - medium
     - The plan's CI budget did not close, since the benches' CPU on a 2-core machine of the slower kind came to about 3.5 hours.
     - As row 30. The samples were cut first, and each bench's CPU is in doc/signoff.md.
     - As row 30 (exists).
   * - 46
     - high
     - The power row counted the analog blocks alone, 35.46 mW at typical against 36 mW (loop bench), and left out the routed control logic, which the review put at about 1.8 to 2.8 mW from the kit's Liberty clock-pin energy.
     - To come. The logic's power from OpenSTA's report on its netlist, with the clock rates in lock and the activity stated, is to be counted in the figure, and the power won back to at most 32.4 mW at typical. The locked row now asks for the whole IP, and the logic's share stands in signoff/pending as power_logic.
     - Loop bench row power (exists, analog blocks only). The logic's power in the figure and a per-cell breakdown in the datasheet (to come).
   * - 47
     - high
     - The lock judgement passes a loop that has not settled. A constant 67 kHz frequency error is judged locked at 25 ps though the error reaches 45 ps by cycle 89, and hunts of ±40 ps with periods of 160 and 200 cycles pass, because the trend bound of 3 ps over ten cycles allows about 72 kHz.
     - To come. The transistor errors are to be judged against the model's response from the same start, which carries the filter zero's slow tail, with the trend of the difference bounded to a residual frequency error under 10 kHz at the oscillator.
     - pytest of judge_lock with ramps of 10 to 67 kHz and long hunts, which must fail, and the recorded responses, which must pass (to come). Loop bench rows lock_typical and lock_corners (exist, on the present judgement).
   * - 48
     - low
     - The product enables the oscillator 1 µs after the bias, so the tail gates' bypass opens 1.07 to 2.03 µs after enable, inside the first band-search count, and no bench runs that order.
     - To come. Run the start-up in the product's order and print the frequency step across the bypass opening.
     - vco bench start-up run with the bias enabled 1 µs ahead, at slow_cold and slow_passives_low (to come).
   * - 49
     - high
     - Resistors and MIMs are separate corners of the kit, but every corner and crossing paired them. With the resistors low and the MIMs high at ss, 1.71 V and 125 °C with coil Q 8, the highest band reaches 2.4478 GHz, 12 MHz under its row (vco bench, extracted bank, run vco_slow_passives_split of doc/datasheet.md).
     - That condition is now the crossing slow_passives_split of signoff/crossings.toml, where every other oscillator and model row holds. Keeping each band end 1% beyond its row at every combination of the resistor and MIM corners waits for the amplitude control and the tank of band_ends_budget, and the missed row stands in signoff/pending.
     - Row band_high of signoff/crossings.toml at slow_passives_split (exists, missed, listed). The vco bench at every combination as a make target (to come).
   * - 50
     - low
     - The hand runs' corner header swaps the passives' parameter files only when the resistors are off nominal, so a condition with nominal resistors and MIMs off nominal keeps nominal MIMs (hand_header in mazik/spice.py).
     - To come. Take each of the two from its own key, and refuse an unknown one.
     - pytest of the header for a MIM-only corner (to come).
   * - 51
     - medium
     - Three margins are thin: the start-up gain is 2.53 at slow against 2.5, the largest gate-oxide voltage is 1.947 V at fast against the kit's 1.95 V, and the power is 0.54 mW under its limit without the logic.
     - To come. The amplitude control of the plan starts at the full tail and then holds a smaller amplitude, so that the start-up gain has a tenth to spare and the oxide stays under 1.90 V at every corner and crossing. A start-up trim was tried and held back (doc/notes/vco-amplitude-trim.md, amplitude_loop in signoff/pending).
     - vco bench figures startup_gain and max_oxide_v at the corners and crossings (exist, margins still thin). Loop bench row power (exists).
   * - 52
     - medium
     - CTRL.restart crosses to the reference domain as a toggle with no acknowledge. With the reference stopped after lock, two writes of restart cancel, and when the reference returns the loop resumes LOCKED with no band search.
     - To come. Send restart like enable, as a request held until the reference domain acknowledges it, so that any number of writes gives one search.
     - Logic bench cases with two and three restarts while the reference is stopped (to come).
   * - 58
     - high
     - The static phase error row reads behind the PFD's input buffers, whose mismatch skew widens the pins' spread at slow to -33.4 to 32.7 ps.
     - To come, in the input buffers.
     - ``make reference-edges`` (exists, missed, listed).
