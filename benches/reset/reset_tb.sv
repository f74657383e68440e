// Reset test: every output of mazik_ctrl known after reset, with unknown inputs and clocks running
`timescale 1ps / 1ps

module reset_tb;

    logic        pclk = 1'b0;
    logic        presetn;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [5:0]  paddr;
    logic [15:0] pwdata;
    logic [15:0] prdata;
    logic        pready;
    logic        irq;
    logic        ref_clk = 1'b0;
    logic        fb_clk = 1'b0;
    logic        div8 = 1'b0;
    logic        phase_wide;
    logic        bias_en;
    logic        osc_en;
    logic        pump_en;
    logic        park;
    logic [3:0]  band;

    integer unknown = 0;

    mazik_ctrl dut (.*);

    // Clocks at unrelated rates
    always #5200 pclk = ~pclk;
    always #5000 ref_clk = ~ref_clk;
    always #5100 fb_clk = ~fb_clk;
    always #1700 div8 = ~div8;

    task automatic count_unknown(input string when);
        logic [27:0] outputs;
        outputs = {prdata, pready, irq, bias_en, osc_en, pump_en, park, band};
        for (int i = 0; i < 28; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        $display("%s: prdata %h pready %b irq %b bias_en %b osc_en %b pump_en %b park %b band %b",
                 when, prdata, pready, irq, bias_en, osc_en, pump_en, park, band);
    endtask

    initial begin
        // Inputs unknown through reset
        presetn = 1'bx;
        psel = 1'bx;
        penable = 1'bx;
        pwrite = 1'bx;
        paddr = 'x;
        pwdata = 'x;
        phase_wide = 1'bx;
        #1000 presetn = 1'b0;
        #200000;
        count_unknown("in reset");

        // Released with the bus idle
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;
        phase_wide = 1'b0;
        presetn = 1'b1;
        #200000;
        count_unknown("after release");

        $display("unknown_outputs = %0d", unknown);
        $display("done");
        $finish;
    end

endmodule
