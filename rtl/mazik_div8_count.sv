// Free-running Gray count of the 300 MHz div8 tap, read by the reference domain.
// This domain holds only the counter, because it must close timing at 300 MHz at
// the slow and fast corners with a 5% derate.
module mazik_div8_count (
    input  logic        div8,
    input  logic        reset_n,
    output logic [11:0] gray
);

    logic [11:0] binary;

    always_ff @(posedge div8 or negedge reset_n) begin
        if (!reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 12'd1;
            gray   <= binary ^ (binary >> 1);
        end
    end

endmodule
