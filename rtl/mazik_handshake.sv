// Bus transfer between clock domains with a toggle request and acknowledge.
// The source copies its input into a holding register whenever the input differs
// from the last copy and no transfer is in flight, then flips the request. The
// destination loads the holding register when it sees the synchronised request
// change, so the data crosses only after it has been stable for two clocks.
module mazik_handshake #(
    parameter int             WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_reset_n,
    input  logic [WIDTH-1:0] source_data,

    input  logic             target_clk,
    input  logic             target_reset_n,
    output logic [WIDTH-1:0] target_data
);

    logic [WIDTH-1:0] hold;
    logic             request;
    logic             acknowledge;
    logic             acknowledge_sync;
    logic             request_sync;
    logic             source_busy;

    // Source side
    mazik_sync acknowledge_synchroniser (
        .clk(source_clk), .reset_n(source_reset_n), .d(acknowledge), .q(acknowledge_sync)
    );

    assign source_busy = request != acknowledge_sync;

    always_ff @(posedge source_clk or negedge source_reset_n) begin
        if (!source_reset_n) begin
            hold    <= RESET_VALUE;
            request <= 1'b0;
        end else if (!source_busy && source_data != hold) begin
            hold    <= source_data;
            request <= ~request;
        end
    end

    // Target side
    mazik_sync request_synchroniser (
        .clk(target_clk), .reset_n(target_reset_n), .d(request), .q(request_sync)
    );

    always_ff @(posedge target_clk or negedge target_reset_n) begin
        if (!target_reset_n) begin
            target_data <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            target_data <= hold;
            acknowledge <= request_sync;
        end
    end

endmodule
