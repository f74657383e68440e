# Mazik control logic: four clocks, asynchronous to each other
current_design mazik_ctrl

# Clocks
# fb_clk and div8 are set at the fastest rates they reach: the highest band at the fast
# corner gives 112 and 335 MHz, and a free-running divider 120 and 360 MHz.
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
