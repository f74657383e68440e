// Reset asserted asynchronously, released on the domain's own clock
module mazik_reset_sync (
    input  logic clk,
    input  logic reset_in_n,
    output logic reset_n
);

    logic meta;

    always_ff @(posedge clk or negedge reset_in_n) begin
        if (!reset_in_n) begin
            meta    <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            meta    <= 1'b1;
            reset_n <= meta;
        end
    end

endmodule
