# Mazik control logic: four clocks, asynchronous to each other
current_design mazik_ctrl

# Clocks
# fb_clk and div8 are set 7.6% above the highest band at the fast corner, 2.677 GHz at the
# window's end, which gives 112 and 335 MHz.
# They are not timed at a free-running rate. With the tank still the feedback divider does not
# run at typical, fast or slow_cold, so both clocks stop and the watchdog fails the calibration.
# Were the CML stage to ring at 4.4 to 5.2 GHz (the earlier cells' ring reached 4.4 GHz), the
# buffer and the TSPC stages would follow at fast and typical, giving div8 1.1 to 1.3 GHz and
# fb_clk 367 to 433 MHz. The counter's dfrtp_1 alone takes 0.83 ns from clock to Q and 0.30 ns
# of setup at the slow library corner, more than that 0.77 ns period. The logic then judges the
# oscillator by its count: an advance of 11 to 13 a reference cycle gives a trial count of 2,816
# to 3,328, outside 650 to 880, and cal_fail follows, as does the lock timeout for any count that
# an erratic clock leaves.
set pclk_period 10.0
set ref_period  10.0
set fb_period   8.333
set div8_period 2.778

create_clock -name pclk    -period $pclk_period [get_ports pclk]
create_clock -name ref_clk -period $ref_period  [get_ports ref_clk]
create_clock -name fb_clk  -period $fb_period   [get_ports fb_clk]
create_clock -name div8    -period $div8_period [get_ports div8]
set_clock_uncertainty -setup 0.1  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Derate of 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Crossings
# Every crossing goes through a two-flop synchroniser or a toggle handshake, so no
# crossing has a hold relation. Its delay is held under one period of the capturing
# clock, which bounds the skew among a handshake's bits.
set periods [dict create pclk $pclk_period ref_clk $ref_period fb_clk $fb_period div8 $div8_period]
foreach launch [dict keys $periods] {
    foreach capture [dict keys $periods] {
        if { $launch == $capture } { continue }
        set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
        set bound [dict get $periods $capture]
        # The Johnson state may have only one bit in flight at a sample, so its
        # bits' skew must stay under one div8 period.
        if { $launch == "div8" } { set bound $div8_period }
        set_max_delay $bound -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
    }
}

# Reset
# presetn is asserted asynchronously and released by each domain's own synchroniser.
set_input_delay 0 -clock pclk [get_ports presetn]
set_false_path -from [get_ports presetn]

# APB port budgets
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay  [expr 0.3 * $pclk_period] -clock pclk $apb_inputs
set_output_delay [expr 0.3 * $pclk_period] -clock pclk [get_ports {prdata[*] pready irq}]

# Analog side
# phase_wide enters a synchroniser and is asynchronous to ref_clk, so only its setup is bounded.
set_input_delay 0 -clock ref_clk [get_ports phase_wide]
set_false_path -hold -from [get_ports phase_wide]
set_output_delay [expr 0.2 * $pclk_period] -clock pclk    [get_ports {bias_en osc_en}]
set_output_delay [expr 0.2 * $ref_period]  -clock ref_clk [get_ports {pump_en park band[*]}]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
