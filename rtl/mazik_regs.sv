// APB register block and power-up enables on pclk.
// The bias enable follows CTRL.enable, and the oscillator enable follows it after
// 1 µs counted on pclk, so both rise without a reference. Each rise of the enable is
// sent to the reference domain as a toggle, and the loop is held parked until that
// domain acknowledges it, so a reference that stopped cannot leave its last state
// released. Status from the other domains arrives as synchronised levels and event
// toggles, and each event toggle sets its sticky STATUS bit until software writes 1.
module mazik_regs #(
    // 1 µs of bias start-up at the 100 MHz bus rate
    parameter int BIAS_WAIT_CYCLES = 100
) (
    input  logic        pclk,
    input  logic        reset_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        irq,

    output logic        bias_en,
    output logic        osc_en,
    output logic        run,

    // Settings for the other domains
    output logic        enable,
    output logic        enable_toggle,
    input  logic        enable_acknowledge,
    output logic        restart_toggle,
    output logic        manual_band,
    output logic [3:0]  band_override,
    output logic [12:0] mon_window,
    output logic [15:0] mon_low,
    output logic [15:0] mon_high,
    output logic [15:0] mon_timeout,

    // Synchronised status
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail_toggle,
    input  logic        lock_lost_toggle,
    input  logic        freq_err_toggle,
    input  logic        ref_lost,
    input  logic [3:0]  band_selected,
    input  logic [11:0] search_count,
    input  logic [15:0] mon_count
);

    localparam logic [5:0] CTRL         = 6'h00;
    localparam logic [5:0] BAND         = 6'h04;
    localparam logic [5:0] STATUS       = 6'h08;
    localparam logic [5:0] MON_WINDOW   = 6'h0c;
    localparam logic [5:0] MON_LOW      = 6'h10;
    localparam logic [5:0] MON_HIGH     = 6'h14;
    localparam logic [5:0] MON_COUNT    = 6'h18;
    localparam logic [5:0] MON_TIMEOUT  = 6'h1c;
    localparam logic [5:0] SEARCH_COUNT = 6'h20;

    logic       irq_enable;
    logic       enable_request;
    logic [6:0] bias_timer;
    logic       cal_fail;
    logic       lock_lost;
    logic       freq_err;
    logic       ref_lost_sticky;
    logic       cal_fail_seen;
    logic       lock_lost_seen;
    logic       freq_err_seen;
    logic       write;
    logic       read_setup;
    logic [15:0] status;
    logic [15:0] read_data;

    assign pready     = 1'b1;
    assign write      = psel && penable && pwrite;
    assign read_setup = psel && !penable && !pwrite;

    // A reference that has stopped leaves locked and cal_done at their last values
    assign status = {10'd0, ref_lost_sticky, freq_err, lock_lost, cal_fail, cal_done && run,
                     locked && run && !ref_lost};

    // Registers
    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n) begin
            enable         <= 1'b0;
            restart_toggle <= 1'b0;
            manual_band    <= 1'b0;
            irq_enable     <= 1'b0;
            band_override  <= 4'b1000;
            mon_window     <= 13'd1024;
            mon_low        <= 16'd1022;
            mon_high       <= 16'd1026;
            mon_timeout    <= 16'd64;
        end else if (write) begin
            case (paddr)
                CTRL: begin
                    enable      <= pwdata[0];
                    manual_band <= pwdata[2];
                    irq_enable  <= pwdata[3];
                    if (pwdata[1])
                        restart_toggle <= ~restart_toggle;
                end
                BAND:        band_override <= pwdata[3:0];
                MON_WINDOW:  mon_window    <= pwdata < 16'd16 ? 13'd16 : pwdata > 16'd4096 ? 13'd4096 : pwdata[12:0];
                MON_LOW:     mon_low       <= pwdata;
                MON_HIGH:    mon_high      <= pwdata;
                MON_TIMEOUT: mon_timeout   <= pwdata < 16'd48 ? 16'd48 : pwdata;
                default: ;
            endcase
        end
    end

    // Sticky status, set by events and cleared by writing 1
    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n) begin
            cal_fail        <= 1'b0;
            lock_lost       <= 1'b0;
            freq_err        <= 1'b0;
            ref_lost_sticky <= 1'b0;
            cal_fail_seen   <= 1'b0;
            lock_lost_seen  <= 1'b0;
            freq_err_seen   <= 1'b0;
        end else begin
            cal_fail_seen  <= cal_fail_toggle;
            lock_lost_seen <= lock_lost_toggle;
            freq_err_seen  <= freq_err_toggle;

            if (cal_fail_toggle != cal_fail_seen)
                cal_fail <= 1'b1;
            else if (write && paddr == STATUS && pwdata[2])
                cal_fail <= 1'b0;

            if (lock_lost_toggle != lock_lost_seen)
                lock_lost <= 1'b1;
            else if (write && paddr == STATUS && pwdata[3])
                lock_lost <= 1'b0;

            if (freq_err_toggle != freq_err_seen)
                freq_err <= 1'b1;
            else if (write && paddr == STATUS && pwdata[4])
                freq_err <= 1'b0;

            if (ref_lost && osc_en)
                ref_lost_sticky <= 1'b1;
            else if (write && paddr == STATUS && pwdata[5])
                ref_lost_sticky <= 1'b0;
        end
    end

    // Enable rises to the reference domain, one in flight at a time
    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n) begin
            enable_request <= 1'b0;
            enable_toggle  <= 1'b0;
        end else if (write && paddr == CTRL && pwdata[0] && !enable) begin
            enable_request <= 1'b1;
        end else if (enable_request && enable_toggle == enable_acknowledge) begin
            enable_request <= 1'b0;
            enable_toggle  <= ~enable_toggle;
        end
    end

    // Power-up enables, and the loop's release once the reference domain has the enable
    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n) begin
            bias_en    <= 1'b0;
            osc_en     <= 1'b0;
            run        <= 1'b0;
            bias_timer <= '0;
        end else begin
            bias_en <= enable;
            run     <= enable && osc_en && !enable_request && enable_toggle == enable_acknowledge;
            if (!enable) begin
                osc_en     <= 1'b0;
                bias_timer <= '0;
            end else if (bias_timer == 7'(BIAS_WAIT_CYCLES - 1)) begin
                osc_en <= 1'b1;
            end else begin
                bias_timer <= bias_timer + 7'd1;
            end
        end
    end

    // Read data, registered in the setup phase
    always_comb begin
        case (paddr)
            CTRL:         read_data = {12'd0, irq_enable, manual_band, 1'b0, enable};
            BAND:         read_data = {8'd0, band_selected, band_override};
            STATUS:       read_data = status;
            MON_WINDOW:   read_data = {3'd0, mon_window};
            MON_LOW:      read_data = mon_low;
            MON_HIGH:     read_data = mon_high;
            MON_COUNT:    read_data = mon_count;
            MON_TIMEOUT:  read_data = mon_timeout;
            SEARCH_COUNT: read_data = {4'd0, search_count};
            default:      read_data = '0;
        endcase
    end

    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n)
            prdata <= '0;
        else if (read_setup)
            prdata <= read_data;
    end

    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n)
            irq <= 1'b0;
        else
            irq <= irq_enable && (cal_fail || lock_lost || freq_err || ref_lost_sticky);
    end

endmodule
