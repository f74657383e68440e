// Mazik control logic.
// Four clock domains meet here: the APB bus and power-up enables on pclk, the
// sequencer and monitor window on ref_clk, the monitor count and reference timeout
// on fb_clk, and a Johnson counter on the 300 MHz div8 tap. Levels cross through
// two-flop synchronisers and buses through toggle handshakes. park and pump_en are
// held by the bus domain until the reference domain has taken the latest enable.
module mazik_ctrl (
    // APB
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        irq,

    // Analog side
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        div8,
    input  logic        phase_wide,
    output logic        bias_en,
    output logic        osc_en,
    output logic        pump_en,
    output logic        park,
    output logic [3:0]  band
);

    logic        pclk_reset_n;
    logic        ref_reset_n;
    logic        fb_reset_n;
    logic        fb_timeout_reset_n;
    logic        div8_reset_n;

    // Settings on pclk
    logic        enable;
    logic        enable_toggle;
    logic        enable_acknowledge;
    logic        run;
    logic        restart_toggle;
    logic        manual_band;
    logic [3:0]  band_override;
    logic [12:0] mon_window;
    logic [15:0] mon_low;
    logic [15:0] mon_high;
    logic [15:0] mon_timeout;

    // Settings on ref_clk and fb_clk
    logic        ref_enable;
    logic        ref_enable_toggle;
    logic        ref_enable_seen;
    logic        ref_osc_ready;
    logic        ref_restart_toggle;
    logic        ref_restart_seen;
    logic        ref_manual_band;
    logic [3:0]  ref_band_override;
    logic [12:0] ref_mon_window;
    logic [15:0] ref_mon_low;
    logic [15:0] ref_mon_high;
    logic [15:0] fb_mon_timeout;

    // Reference domain
    logic        ref_phase_wide;
    logic [7:0]  div8_johnson;
    logic [7:0]  ref_div8_johnson;
    logic [3:0]  ref_div8_state;
    logic [3:0]  ref_div8_decoded;
    logic [3:0]  ref_div8_last;
    logic [3:0]  ref_div8_advance;
    logic [11:0] ref_div8_count;
    logic        ref_div8_jump;
    logic        sequencer_park;
    logic        sequencer_pump_en;
    logic        locked;
    logic        cal_done;
    logic        judge;
    logic        cal_fail_toggle;
    logic        lock_lost_toggle;
    logic        freq_err_toggle;
    logic [11:0] search_count;
    logic [15:0] mon_count;
    logic        reference_toggle;
    logic        window_toggle;

    // Feedback domain
    logic        count_toggle;
    logic [15:0] feedback_count;
    logic        ref_lost;

    // Status on pclk
    logic        pclk_locked;
    logic        pclk_cal_done;
    logic        pclk_cal_fail_toggle;
    logic        pclk_lock_lost_toggle;
    logic        pclk_freq_err_toggle;
    logic        pclk_ref_lost;
    logic [3:0]  pclk_band;
    logic [11:0] pclk_search_count;
    logic [15:0] pclk_mon_count;

    // Resets
    mazik_reset_sync pclk_reset (.clk(pclk),    .reset_in_n(presetn), .reset_n(pclk_reset_n));
    mazik_reset_sync ref_reset  (.clk(ref_clk), .reset_in_n(presetn), .reset_n(ref_reset_n));
    mazik_reset_sync fb_reset   (.clk(fb_clk),  .reset_in_n(presetn), .reset_n(fb_reset_n));
    mazik_reset_sync fb_timeout_reset (.clk(fb_clk), .reset_in_n(presetn && osc_en), .reset_n(fb_timeout_reset_n));
    mazik_reset_sync div8_reset (.clk(div8),    .reset_in_n(presetn), .reset_n(div8_reset_n));

    // Bus clock
    mazik_regs regs (
        .pclk(pclk), .reset_n(pclk_reset_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .irq(irq),
        .bias_en(bias_en), .osc_en(osc_en), .run(run),
        .enable(enable), .enable_toggle(enable_toggle), .enable_acknowledge(enable_acknowledge),
        .restart_toggle(restart_toggle), .manual_band(manual_band),
        .band_override(band_override), .mon_window(mon_window), .mon_low(mon_low),
        .mon_high(mon_high), .mon_timeout(mon_timeout),
        .locked(pclk_locked), .cal_done(pclk_cal_done),
        .cal_fail_toggle(pclk_cal_fail_toggle), .lock_lost_toggle(pclk_lock_lost_toggle),
        .freq_err_toggle(pclk_freq_err_toggle), .ref_lost(pclk_ref_lost),
        .band_selected(pclk_band), .search_count(pclk_search_count), .mon_count(pclk_mon_count)
    );

    // Bus clock to reference clock
    mazik_sync #(.WIDTH(4)) ref_level_sync (
        .clk(ref_clk), .reset_n(ref_reset_n),
        .d({enable, osc_en, restart_toggle, enable_toggle}),
        .q({ref_enable, ref_osc_ready, ref_restart_toggle, ref_enable_toggle})
    );

    always_ff @(posedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            ref_restart_seen <= 1'b0;
            ref_enable_seen  <= 1'b0;
        end else begin
            ref_restart_seen <= ref_restart_toggle;
            ref_enable_seen  <= ref_enable_toggle;
        end
    end

    mazik_handshake #(
        .WIDTH(50),
        .RESET_VALUE({1'b0, 4'b1000, 13'd1024, 16'd1022, 16'd1026})
    ) settings_to_ref (
        .source_clk(pclk), .source_reset_n(pclk_reset_n),
        .source_data({manual_band, band_override, mon_window, mon_low, mon_high}),
        .target_clk(ref_clk), .target_reset_n(ref_reset_n),
        .target_data({ref_manual_band, ref_band_override, ref_mon_window, ref_mon_low, ref_mon_high})
    );

    // Bus clock to feedback clock
    mazik_handshake #(
        .WIDTH(16),
        .RESET_VALUE(16'd64)
    ) timeout_to_fb (
        .source_clk(pclk), .source_reset_n(pclk_reset_n),
        .source_data(mon_timeout),
        .target_clk(fb_clk), .target_reset_n(fb_reset_n),
        .target_data(fb_mon_timeout)
    );

    // div8 tap
    mazik_div8_count div8_count (.div8(div8), .reset_n(div8_reset_n), .johnson(div8_johnson));

    mazik_sync #(.WIDTH(9)) ref_input_sync (
        .clk(ref_clk), .reset_n(ref_reset_n),
        .d({phase_wide, div8_johnson}),
        .q({ref_phase_wide, ref_div8_johnson})
    );

    // div8 count on ref_clk: the Johnson state's advance, about 3 a cycle, accumulated
    always_comb begin
        ref_div8_state = '0;
        for (int i = 0; i < 8; i++)
            ref_div8_state = ref_div8_state + {3'd0, ref_div8_johnson[i]};
        if (ref_div8_johnson[7])
            ref_div8_state = 4'd0 - ref_div8_state;
    end

    // The decoded state is registered before the accumulator, because the decode and
    // the 12-bit add in one reference cycle miss 10 ns at the slow library corner.
    // Every band gives 2.5 to 3.5 states a reference cycle, so a sample reads 1 to 5.
    // Any other advance, as after a reference gap read modulo 16, is flagged.
    assign ref_div8_advance = ref_div8_decoded - ref_div8_last;

    always_ff @(posedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            ref_div8_decoded <= '0;
            ref_div8_last    <= '0;
            ref_div8_count   <= '0;
            ref_div8_jump    <= 1'b0;
        end else begin
            ref_div8_decoded <= ref_div8_state;
            ref_div8_last    <= ref_div8_decoded;
            ref_div8_count   <= ref_div8_count + {8'd0, ref_div8_advance};
            ref_div8_jump    <= ref_div8_advance < 4'd1 || ref_div8_advance > 4'd5;
        end
    end

    // Reference clock
    mazik_sequencer sequencer (
        .clk(ref_clk), .reset_n(ref_reset_n),
        .enable(ref_enable), .enable_rise(ref_enable_toggle != ref_enable_seen),
        .osc_ready(ref_osc_ready), .restart(ref_restart_toggle != ref_restart_seen),
        .manual_band(ref_manual_band), .band_override(ref_band_override),
        .phase_wide(ref_phase_wide), .div8_count(ref_div8_count), .div8_jump(ref_div8_jump),
        .park(sequencer_park), .pump_en(sequencer_pump_en), .band(band),
        .locked(locked), .cal_done(cal_done), .judge(judge),
        .cal_fail_toggle(cal_fail_toggle), .lock_lost_toggle(lock_lost_toggle),
        .search_count(search_count)
    );

    mazik_monitor_ref monitor_ref (
        .clk(ref_clk), .reset_n(ref_reset_n),
        .window_cycles(ref_mon_window), .count_low(ref_mon_low), .count_high(ref_mon_high),
        .judge(judge),
        .reference_toggle(reference_toggle), .window_toggle(window_toggle),
        .count_toggle(count_toggle), .feedback_count(feedback_count),
        .monitor_count(mon_count), .freq_err_toggle(freq_err_toggle)
    );

    // Feedback clock
    mazik_monitor_feedback monitor_feedback (
        .clk(fb_clk), .reset_n(fb_reset_n), .timeout_reset_n(fb_timeout_reset_n),
        .timeout_cycles(fb_mon_timeout),
        .reference_toggle(reference_toggle), .window_toggle(window_toggle),
        .count_toggle(count_toggle), .feedback_count(feedback_count), .ref_lost(ref_lost)
    );

    // Loop released only while the bus domain runs it
    assign park    = sequencer_park || !run;
    assign pump_en = sequencer_pump_en && run;

    // Status to the bus clock
    mazik_sync #(.WIDTH(7)) pclk_status_sync (
        .clk(pclk), .reset_n(pclk_reset_n),
        .d({locked, cal_done, cal_fail_toggle, lock_lost_toggle, freq_err_toggle, ref_lost, ref_enable_seen}),
        .q({pclk_locked, pclk_cal_done, pclk_cal_fail_toggle, pclk_lock_lost_toggle,
            pclk_freq_err_toggle, pclk_ref_lost, enable_acknowledge})
    );

    mazik_handshake #(
        .WIDTH(32),
        .RESET_VALUE({4'b1000, 12'd0, 16'd0})
    ) status_to_pclk (
        .source_clk(ref_clk), .source_reset_n(ref_reset_n),
        .source_data({band, search_count, mon_count}),
        .target_clk(pclk), .target_reset_n(pclk_reset_n),
        .target_data({pclk_band, pclk_search_count, pclk_mon_count})
    );

endmodule
