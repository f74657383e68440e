// Start-up sequencer, band search and lock detection on the reference clock.
// After the oscillator start-up wait it runs a binary search over the four band
// bits, MSB first, counting div8 over 256 reference cycles a trial and keeping a
// bit when the count exceeds 764. Park is then released with the pump enabled, and
// lock is declared after 128 clean cycles of phase_wide. A lock timeout brings one
// retry toward the sign of the selected code's own count error, then cal_fail. A
// missing div8, a count outside the bands' range or a count that does not move
// between trials also ends in cal_fail. A trial in which one reference cycle shows
// a div8 advance that no band gives, as after a reference gap, is counted again, and
// a fourth such trial in one calibration ends in cal_fail. Three such cycles in one
// trial end it in cal_fail at once, since a gap gives only one.
module mazik_sequencer (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        enable,
    input  logic        enable_rise,
    input  logic        osc_ready,
    input  logic        restart,
    input  logic        manual_band,
    input  logic [3:0]  band_override,
    input  logic        phase_wide,
    input  logic [11:0] div8_count,
    input  logic        div8_jump,

    output logic        park,
    output logic        pump_en,
    output logic [3:0]  band,
    output logic        locked,
    output logic        cal_done,
    output logic        judge,
    output logic        cal_fail_toggle,
    output logic        lock_lost_toggle,
    output logic [11:0] search_count
);

    // Reference cycles at 100 MHz
    localparam int START_CYCLES   = 30;
    localparam int SETTLE_CYCLES  = 16;
    localparam int COUNT_CYCLES   = 256;
    localparam int LOCK_CYCLES    = 128;
    localparam int WIDE_CYCLES    = 4;
    localparam int LOCK_TIMEOUT   = 600;
    localparam int WATCHDOG       = 32;
    localparam int REPEAT_LIMIT   = 3;
    localparam int JUMP_LIMIT     = 3;

    // div8 counts over 256 reference cycles (one count is 3.125 MHz)
    localparam logic [11:0] THRESHOLD  = 12'd764;
    localparam logic [11:0] TARGET     = 12'd768;
    localparam logic [11:0] COUNT_MIN  = 12'd650;
    localparam logic [11:0] COUNT_MAX  = 12'd880;
    localparam logic [11:0] COUNT_STEP = 12'd3;

    localparam logic [3:0] BAND_MIDDLE = 4'b1000;

    typedef enum logic [2:0] {
        IDLE,
        START,
        WAKE,
        SETTLE,
        COUNT,
        ACQUIRE,
        LOCKED,
        FAILED
    } state_t;

    // Purpose of a settle and count
    typedef enum logic [1:0] {
        SEARCH,
        RECOUNT,
        RELEASE
    } purpose_t;

    state_t      state;
    purpose_t    purpose;
    logic [9:0]  timer;
    logic [1:0]  bit_index;
    logic [3:0]  code;
    logic        retried;
    logic [11:0] count_start;
    logic [11:0] previous_count;
    logic [7:0]  clean_cycles;
    logic [2:0]  wide_cycles;
    logic [5:0]  watchdog_timer;
    logic [11:0] last_div8_count;
    logic [1:0]  trial_jumps;
    logic [1:0]  repeats;

    // Count of each trial with its code
    logic [3:0]  trial_code  [4];
    logic [11:0] trial_count [4];
    logic [3:0]  trial_valid;

    logic [11:0] count;
    logic [11:0] count_step;
    logic        count_bad;
    logic        keep;
    logic        stored_found;
    logic [11:0] stored_count;
    logic        watchdog_active;

    // The window's count is registered, and a trial is judged one cycle after its 256
    // cycles, because the subtraction and the decisions together miss 10 ns at the
    // slow library corner.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else
            count <= div8_count - count_start;
    end

    assign count_step = count > previous_count ? count - previous_count : previous_count - count;
    assign keep       = count > THRESHOLD;
    assign count_bad  = count < COUNT_MIN || count > COUNT_MAX
                        || (bit_index != 2'd3 && count_step < COUNT_STEP);

    // Stored count of the band in use
    always_comb begin
        stored_found = 1'b0;
        stored_count = '0;
        for (int i = 0; i < 4; i++) begin
            if (trial_valid[i] && trial_code[i] == band) begin
                stored_found = 1'b1;
                stored_count = trial_count[i];
            end
        end
    end

    assign watchdog_active = state == WAKE || state == SETTLE || state == COUNT || state == ACQUIRE;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state            <= IDLE;
            purpose          <= SEARCH;
            timer            <= '0;
            bit_index        <= 2'd3;
            code             <= '0;
            band             <= BAND_MIDDLE;
            park             <= 1'b1;
            pump_en          <= 1'b0;
            retried          <= 1'b0;
            count_start      <= '0;
            previous_count   <= '0;
            clean_cycles     <= '0;
            wide_cycles      <= '0;
            locked           <= 1'b0;
            cal_done         <= 1'b0;
            judge            <= 1'b0;
            cal_fail_toggle  <= 1'b0;
            lock_lost_toggle <= 1'b0;
            search_count     <= '0;
            watchdog_timer   <= '0;
            last_div8_count  <= '0;
            trial_jumps      <= '0;
            repeats          <= '0;
            trial_valid      <= '0;
            for (int i = 0; i < 4; i++) begin
                trial_code[i]  <= '0;
                trial_count[i] <= '0;
            end
        end else begin
            last_div8_count <= div8_count;
            timer           <= timer + 10'd1;

            // Cycles with an advance outside any band's since the trial's count started
            if (div8_jump && trial_jumps != 2'(JUMP_LIMIT))
                trial_jumps <= trial_jumps + 2'd1;

            // Oscillator watchdog
            if (!watchdog_active || div8_count != last_div8_count)
                watchdog_timer <= '0;
            else if (watchdog_timer != 6'(WATCHDOG))
                watchdog_timer <= watchdog_timer + 6'd1;

            // Each rise of CTRL.enable passes through IDLE, even one that this
            // domain never saw fall because the reference had stopped.
            if (!enable || enable_rise) begin
                state    <= IDLE;
                park     <= 1'b1;
                pump_en  <= 1'b0;
                locked   <= 1'b0;
                cal_done <= 1'b0;
                judge    <= 1'b0;
            end else if (restart && state != IDLE) begin
                state    <= START;
                timer    <= '0;
                park     <= 1'b1;
                pump_en  <= 1'b0;
                locked   <= 1'b0;
                cal_done <= 1'b0;
                judge    <= 1'b0;
            end else if (watchdog_active && watchdog_timer == 6'(WATCHDOG)) begin
                state           <= FAILED;
                park            <= 1'b1;
                pump_en         <= 1'b0;
                cal_fail_toggle <= ~cal_fail_toggle;
            end else begin
                case (state)
                    IDLE: begin
                        if (osc_ready) begin
                            state <= START;
                            timer <= '0;
                        end
                    end

                    // Oscillator start-up after the bias wait
                    START: begin
                        if (timer == 10'(START_CYCLES - 1))
                            state <= WAKE;
                    end

                    // First div8 toggle, or the watchdog fails it
                    WAKE: begin
                        if (div8_count != last_div8_count) begin
                            state       <= SETTLE;
                            timer       <= '0;
                            retried     <= manual_band;
                            repeats     <= '0;
                            trial_valid <= '0;
                            if (manual_band) begin
                                purpose <= RELEASE;
                                band    <= band_override;
                            end else begin
                                purpose   <= SEARCH;
                                bit_index <= 2'd3;
                                code      <= '0;
                                band      <= BAND_MIDDLE;
                            end
                        end
                    end

                    SETTLE: begin
                        if (timer == 10'(SETTLE_CYCLES - 1)) begin
                            timer       <= '0;
                            count_start <= div8_count;
                            trial_jumps <= '0;
                            if (purpose == RELEASE) begin
                                state   <= ACQUIRE;
                                park    <= 1'b0;
                                pump_en <= 1'b1;
                                clean_cycles <= '0;
                            end else begin
                                state <= COUNT;
                            end
                        end
                    end

                    COUNT: begin
                        if (trial_jumps == 2'(JUMP_LIMIT)) begin
                            timer           <= '0;
                            state           <= FAILED;
                            cal_fail_toggle <= ~cal_fail_toggle;
                        end else if (timer == 10'(COUNT_CYCLES) && trial_jumps != 2'd0) begin
                            timer <= '0;
                            if (repeats == 2'(REPEAT_LIMIT)) begin
                                state           <= FAILED;
                                cal_fail_toggle <= ~cal_fail_toggle;
                            end else begin
                                state   <= SETTLE;
                                repeats <= repeats + 2'd1;
                            end
                        end else if (timer == 10'(COUNT_CYCLES)) begin
                            timer        <= '0;
                            search_count <= count;
                            if (purpose == RECOUNT) begin
                                retry(count);
                            end else if (count_bad) begin
                                state           <= FAILED;
                                cal_fail_toggle <= ~cal_fail_toggle;
                            end else begin
                                trial_valid[bit_index] <= 1'b1;
                                trial_code[bit_index]  <= band;
                                trial_count[bit_index] <= count;
                                previous_count         <= count;
                                if (bit_index == 2'd0) begin
                                    state        <= ACQUIRE;
                                    park         <= 1'b0;
                                    pump_en      <= 1'b1;
                                    clean_cycles <= '0;
                                    band         <= keep ? band : code;
                                end else begin
                                    state     <= SETTLE;
                                    bit_index <= bit_index - 2'd1;
                                    code      <= keep ? band : code;
                                    band      <= (keep ? band : code)
                                                 | (4'b0001 << (bit_index - 2'd1));
                                end
                            end
                        end
                    end

                    // Released, waiting for 128 clean cycles
                    ACQUIRE: begin
                        clean_cycles <= phase_wide ? '0 : clean_cycles + 8'd1;
                        if (!phase_wide && clean_cycles == 8'(LOCK_CYCLES - 1)) begin
                            state       <= LOCKED;
                            locked      <= 1'b1;
                            cal_done    <= 1'b1;
                            judge       <= 1'b1;
                            wide_cycles <= '0;
                        end else if (timer == 10'(LOCK_TIMEOUT - 1)) begin
                            timer <= '0;
                            if (retried) begin
                                fail_released();
                            end else if (stored_found) begin
                                retry(stored_count);
                            end else begin
                                state   <= SETTLE;
                                purpose <= RECOUNT;
                                park    <= 1'b1;
                                pump_en <= 1'b0;
                            end
                        end
                    end

                    LOCKED: begin
                        wide_cycles  <= phase_wide ? (wide_cycles == 3'(WIDE_CYCLES) ? wide_cycles : wide_cycles + 3'd1) : '0;
                        clean_cycles <= phase_wide ? '0 : clean_cycles + 8'd1;
                        if (locked && phase_wide && wide_cycles == 3'(WIDE_CYCLES - 1)) begin
                            locked           <= 1'b0;
                            lock_lost_toggle <= ~lock_lost_toggle;
                        end else if (!locked && !phase_wide && clean_cycles == 8'(LOCK_CYCLES - 1)) begin
                            locked <= 1'b1;
                        end
                    end

                    FAILED: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // One retry toward the count error's sign, else cal_fail with the loop running
    task automatic retry(input logic [11:0] selected_count);
        if (selected_count >= TARGET && band != 4'd15) begin
            band <= band + 4'd1;
            start_retry();
        end else if (selected_count < TARGET && band != 4'd0) begin
            band <= band - 4'd1;
            start_retry();
        end else begin
            fail_released();
        end
    endtask

    task automatic start_retry();
        state   <= SETTLE;
        purpose <= RELEASE;
        retried <= 1'b1;
        park    <= 1'b1;
        pump_en <= 1'b0;
    endtask

    task automatic fail_released();
        state           <= FAILED;
        park            <= 1'b0;
        pump_en         <= 1'b1;
        judge           <= 1'b1;
        cal_fail_toggle <= ~cal_fail_toggle;
    endtask

endmodule
