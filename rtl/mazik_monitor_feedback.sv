// Frequency monitor, feedback side: window count and reference timeout on fb_clk.
// The timeout has its own reset, held while the oscillator is disabled, because fb_clk
// stops then and ref_lost would otherwise hold its last value.
module mazik_monitor_feedback (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        timeout_reset_n,

    input  logic [15:0] timeout_cycles,
    input  logic        reference_toggle,
    input  logic        window_toggle,

    output logic        count_toggle,
    output logic [15:0] feedback_count,
    output logic        ref_lost
);

    logic        reference_sync;
    logic        reference_seen;
    logic        window_sync;
    logic        window_seen;
    logic [15:0] timeout_timer;
    logic [15:0] counter;

    mazik_sync #(.WIDTH(2)) synchroniser (
        .clk(clk), .reset_n(reset_n),
        .d({reference_toggle, window_toggle}),
        .q({reference_sync, window_sync})
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reference_seen <= 1'b0;
            window_seen    <= 1'b0;
            counter        <= '0;
            feedback_count <= '0;
            count_toggle   <= 1'b0;
        end else begin
            reference_seen <= reference_sync;
            window_seen    <= window_sync;

            // Window count, held stable until the next window ends
            if (window_sync != window_seen) begin
                feedback_count <= counter;
                counter        <= 16'd1;
                count_toggle   <= ~count_toggle;
            end else if (counter != 16'hffff) begin
                counter <= counter + 16'd1;
            end
        end
    end

    // Reference timeout
    always_ff @(posedge clk or negedge timeout_reset_n) begin
        if (!timeout_reset_n) begin
            timeout_timer <= '0;
            ref_lost      <= 1'b0;
        end else if (reference_sync != reference_seen) begin
            timeout_timer <= '0;
            ref_lost      <= 1'b0;
        end else if (timeout_timer >= timeout_cycles) begin
            ref_lost <= 1'b1;
        end else begin
            timeout_timer <= timeout_timer + 16'd1;
        end
    end

endmodule
