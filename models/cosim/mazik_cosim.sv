// Top of the logic for d_cosim: mazik_ctrl with the bench's APB sequencer, one input and one output vector.
module mazik_cosim #(
    parameter int WINDOW = 256,
    parameter int COUNT_LOW = 254,
    parameter int COUNT_HIGH = 258,
    parameter int QUIET_WINDOWS = 40,
    parameter int WRONG_BAND = 15
) (
    input  logic [5:0]  inputs,
    output logic [28:0] outputs
);
    logic pclk, presetn, ref_clk, fb_clk, div8, phase_wide;
    assign {pclk, presetn, ref_clk, fb_clk, div8, phase_wide} = inputs;

    logic        psel, penable, pwrite, pready;
    logic [5:0]  paddr;
    logic [15:0] pwdata, prdata;
    logic        bias_en, osc_en, pump_en, park, irq;
    logic [3:0]  band;
    logic [2:0]  stage;
    logic [15:0] status;
    logic        reference_on;

    mazik_ctrl control (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .ref_clk, .fb_clk, .div8, .phase_wide,
        .bias_en, .osc_en, .pump_en, .park, .band, .irq
    );

    monitor_sequencer #(
        .WINDOW(WINDOW), .COUNT_LOW(COUNT_LOW), .COUNT_HIGH(COUNT_HIGH),
        .QUIET_WINDOWS(QUIET_WINDOWS), .WRONG_BAND(WRONG_BAND)
    ) sequencer (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .stage, .status, .reference_on
    );

    // The first node of each d_cosim vector is its most significant bit.
    assign outputs = {bias_en, osc_en, pump_en, park, band, irq, reference_on, stage, status};
endmodule
