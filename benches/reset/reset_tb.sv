// Reset test: every output of mazik_ctrl known after reset, with unknown inputs and clocks running,
// then each of the reference, feedback and div8 domains reset with its clock stopped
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
    integer misses = 0;
    bit     ref_running = 1'b1;
    bit     fb_running = 1'b1;
    bit     div8_running = 1'b1;

    mazik_ctrl dut (.*);

    // Clocks at unrelated rates
    always #5200 pclk = ~pclk;
    always #5000 ref_clk = ref_running ? ~ref_clk : 1'b0;
    always #5100 fb_clk = fb_running ? ~fb_clk : 1'b0;
    always #1700 div8 = div8_running ? ~div8 : 1'b0;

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

        // Each domain with no clock during and after reset, then its clock back
        for (int domain = 0; domain < 3; domain++) begin
            string name;
            logic  held;
            name = domain == 0 ? "ref_clk" : domain == 1 ? "fb_clk" : "div8";
            ref_running = domain != 0;
            fb_running = domain != 1;
            div8_running = domain != 2;
            #20000 presetn = 1'b0;
            #20000 presetn = 1'b1;
            #500000;
            count_unknown({"no ", name, " after reset"});
            held = domain == 0 ? dut.ref_reset_n : domain == 1 ? dut.fb_reset_n : dut.div8_reset_n;
            if (held !== 1'b0) begin
                misses++;
                $display("miss: the %s domain left reset with no clock", name);
            end
            if (domain == 0 && !(park === 1'b1 && pump_en === 1'b0 && band === 4'b1000)) begin
                misses++;
                $display("miss: with no ref_clk the loop is not parked at band 8");
            end
            ref_running = 1'b1;
            fb_running = 1'b1;
            div8_running = 1'b1;
            #200000;
            count_unknown({name, " back"});
            held = domain == 0 ? dut.ref_reset_n : domain == 1 ? dut.fb_reset_n : dut.div8_reset_n;
            if (held !== 1'b1) begin
                misses++;
                $display("miss: the %s domain stayed in reset once its clock came back", name);
            end
        end

        $display("unknown_outputs = %0d", unknown);
        $display("stopped_clock_misses = %0d", misses);
        $display("done");
        $finish;
    end

endmodule
