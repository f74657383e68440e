// Frequency monitor, reference side.
// A window of MON_WINDOW reference cycles ends with a flip of window_toggle. The
// feedback side answers each flip with its count of fb_clk cycles, which is judged
// against the [MON_LOW, MON_HIGH] that the window started with. A window is judged
// only when judge stayed high from its start until its answer and its length and
// bounds were not rewritten before its end. A window that ends before the previous
// answer arrived counts as zero, so a dead feedback clock also raises freq_err.
module mazik_monitor_ref (
    input  logic        clk,
    input  logic        reset_n,

    input  logic [12:0] window_cycles,
    input  logic [15:0] count_low,
    input  logic [15:0] count_high,
    input  logic        judge,

    output logic        reference_toggle,
    output logic        window_toggle,
    input  logic        count_toggle,
    input  logic [15:0] feedback_count,

    output logic [15:0] monitor_count,
    output logic        freq_err_toggle
);

    logic [3:0]  divider;
    logic [12:0] window_timer;
    logic [12:0] window_length;
    logic [15:0] low;
    logic [15:0] high;
    logic        judge_held;
    logic        judge_window;
    logic        settings_held;
    logic        waiting;
    logic        count_toggle_sync;
    logic        count_toggle_seen;

    assign settings_held = window_cycles == window_length && count_low == low && count_high == high;

    // Reference clock divided by 16
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            divider          <= '0;
            reference_toggle <= 1'b0;
        end else begin
            divider          <= divider + 4'd1;
            reference_toggle <= divider[3];
        end
    end

    mazik_sync count_synchroniser (
        .clk(clk), .reset_n(reset_n), .d(count_toggle), .q(count_toggle_sync)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window_timer      <= '0;
            window_length     <= 13'd1024;
            low               <= 16'd1022;
            high              <= 16'd1026;
            judge_held        <= 1'b0;
            judge_window      <= 1'b0;
            waiting           <= 1'b0;
            window_toggle     <= 1'b0;
            count_toggle_seen <= 1'b0;
            monitor_count     <= '0;
            freq_err_toggle   <= 1'b0;
        end else begin
            count_toggle_seen <= count_toggle_sync;

            // Judge low at any moment of the window
            if (!judge)
                judge_held <= 1'b0;

            // Window end, with the settings loaded for the next window. The window just
            // ended keeps its bounds for its judgement only if they are unchanged.
            if (window_timer >= window_length - 13'd1) begin
                window_timer  <= '0;
                window_toggle <= ~window_toggle;
                window_length <= window_cycles;
                low           <= count_low;
                high          <= count_high;
                judge_held    <= judge;
                judge_window  <= judge_held && judge && settings_held;
                waiting       <= 1'b1;

                // No answer to the previous window
                if (waiting) begin
                    monitor_count <= '0;
                    if (judge_window)
                        freq_err_toggle <= ~freq_err_toggle;
                end
            end else begin
                window_timer <= window_timer + 13'd1;
            end

            // Answer from the feedback side
            if (count_toggle_sync != count_toggle_seen && waiting) begin
                waiting       <= 1'b0;
                monitor_count <= feedback_count;
                if (judge_window && (feedback_count < low || feedback_count > high))
                    freq_err_toggle <= ~freq_err_toggle;
            end

            // A window whose answer is still due is not judged once judge falls
            if (!judge)
                judge_window <= 1'b0;
        end
    end

endmodule
