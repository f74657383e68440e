// APB sequence of the monitor bench: lock, stay quiet, wrong band, reference stop.
//
// The sequencer stands in for the firmware on the controller's bus. It programs the monitor, enables
// the PLL with its band search and waits for lock, then polls STATUS while the loop stays locked for a
// counted number of windows, forces a band that cannot reach 2.4 GHz and finally stops the reference.
// Every STATUS read is presented on `status`, and `stage` says which part of the sequence is running.
module monitor_sequencer #(
    parameter int PCLK_PER_REFERENCE = 1,
    parameter int WINDOW = 256,
    parameter int COUNT_LOW = 254,
    parameter int COUNT_HIGH = 258,
    parameter int TIMEOUT = 64,
    parameter int QUIET_WINDOWS = 40,
    parameter int WRONG_BAND = 15,
    parameter int WRONG_WINDOWS = 5,
    parameter int WRONG_RELEASE_REFERENCES = 800,
    parameter int STOP_REFERENCES = 200,
    parameter int LOCK_LIMIT_REFERENCES = 4000
) (
    input  logic        pclk,
    input  logic        presetn,
    output logic        psel,
    output logic        penable,
    output logic        pwrite,
    output logic [5:0]  paddr,
    output logic [15:0] pwdata,
    input  logic [15:0] prdata,
    input  logic        pready,
    output logic [2:0]  stage,
    output logic [15:0] status,
    output logic        reference_on
);
    // Register map
    localparam logic [5:0] CTRL = 6'h00, BAND = 6'h04, STATUS = 6'h08, MON_WINDOW = 6'h0C;
    localparam logic [5:0] MON_LOW = 6'h10, MON_HIGH = 6'h14, MON_TIMEOUT = 6'h1C;
    localparam int LOCKED = 0, CAL_FAIL = 2, FREQ_ERR = 4, REF_LOST = 5;
    localparam logic [15:0] FLAGS = 16'h0038;
    localparam logic [15:0] ENABLE = 16'h0001, RESTART = 16'h0002, MANUAL_BAND = 16'h0004, IRQ_ENABLE = 16'h0008;

    // Stages, as the bench reads them
    localparam logic [2:0] START = 3'd0, SETTLE = 3'd1, QUIET = 3'd2, WRONG = 3'd3, STOP = 3'd4, DONE = 3'd5,
                           FAILED = 3'd7;

    localparam int POLL = 16;
    localparam int WINDOW_PCLK = WINDOW * PCLK_PER_REFERENCE;

    typedef struct packed {
        logic       write;
        logic [5:0] address;
        logic [15:0] data;
    } transfer_t;

    logic [3:0]  step;
    logic [31:0] elapsed;
    logic [31:0] since_poll;
    logic        busy;
    logic        reading;
    logic [15:0] seen;

    // Transfers of each stage's entry, in order
    function automatic transfer_t entry(input logic [2:0] at, input logic [3:0] index);
        transfer_t none = '{write: 1'b0, address: STATUS, data: 16'h0000};
        case (at)
            START: case (index)
                4'd0: return '{1'b1, MON_WINDOW, 16'(WINDOW)};
                4'd1: return '{1'b1, MON_LOW, 16'(COUNT_LOW)};
                4'd2: return '{1'b1, MON_HIGH, 16'(COUNT_HIGH)};
                4'd3: return '{1'b1, MON_TIMEOUT, 16'(TIMEOUT)};
                4'd4: return '{1'b1, CTRL, ENABLE | IRQ_ENABLE};
                default: return none;
            endcase
            QUIET, STOP: case (index)
                4'd0: return '{1'b1, STATUS, 16'hFFFF};
                default: return none;
            endcase
            WRONG: case (index)
                4'd0: return '{1'b1, BAND, 16'(WRONG_BAND)};
                4'd1: return '{1'b1, CTRL, ENABLE | RESTART | MANUAL_BAND | IRQ_ENABLE};
                4'd2: return '{1'b1, STATUS, 16'hFFFF};
                default: return none;
            endcase
            default: return none;
        endcase
    endfunction

    function automatic int entries(input logic [2:0] at);
        case (at)
            START: return 5;
            QUIET, STOP: return 1;
            WRONG: return 3;
            default: return 0;
        endcase
    endfunction

    function automatic logic [31:0] duration(input logic [2:0] at);
        case (at)
            START: return 32'(LOCK_LIMIT_REFERENCES * PCLK_PER_REFERENCE);
            SETTLE: return 32'(2 * WINDOW_PCLK);
            QUIET: return 32'(QUIET_WINDOWS * WINDOW_PCLK);
            WRONG: return 32'(WRONG_WINDOWS * WINDOW_PCLK + WRONG_RELEASE_REFERENCES * PCLK_PER_REFERENCE);
            STOP: return 32'(STOP_REFERENCES * PCLK_PER_REFERENCE);
            default: return 32'hFFFF_FFFF;
        endcase
    endfunction

    transfer_t current;
    assign current = entry(stage, step);

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            psel <= 1'b0;
            penable <= 1'b0;
            pwrite <= 1'b0;
            paddr <= '0;
            pwdata <= '0;
            stage <= START;
            status <= '0;
            reference_on <= 1'b1;
            step <= '0;
            elapsed <= '0;
            since_poll <= '0;
            busy <= 1'b0;
            reading <= 1'b0;
            seen <= '0;
        end else if (busy) begin
            // Access phase, ended by pready
            elapsed <= elapsed + 1;
            penable <= 1'b1;
            if (penable && pready) begin
                psel <= 1'b0;
                penable <= 1'b0;
                busy <= 1'b0;
                if (reading) begin
                    status <= prdata;
                    if (stage == QUIET)
                        seen <= prdata & FLAGS;
                end
            end
        end else begin
            elapsed <= elapsed + 1;
            since_poll <= since_poll + 1;

            if (32'(step) < 32'(entries(stage))) begin
                // Stage entry writes
                busy <= 1'b1;
                psel <= 1'b1;
                pwrite <= current.write;
                paddr <= current.address;
                pwdata <= current.data;
                reading <= 1'b0;
                step <= step + 1;
            end else if (stage == START && status[LOCKED]) begin
                stage <= SETTLE;
                elapsed <= '0;
            end else if (stage == START && (status[CAL_FAIL] || elapsed >= duration(START))) begin
                stage <= FAILED;
            end else if (stage != DONE && stage != FAILED && stage != START
                         && ((elapsed >= duration(stage) && (stage != QUIET || since_poll == '0))
                             || (stage == WRONG && status[FREQ_ERR]) || (stage == STOP && status[REF_LOST]))) begin
                // Next stage, early once the expected flag is seen. The quiet stage ends just after a poll,
                // so that no flag raised in its last cycles goes unread.
                case (stage)
                    SETTLE: stage <= QUIET;
                    QUIET: stage <= WRONG;
                    WRONG: begin
                        stage <= STOP;
                        reference_on <= 1'b0;
                    end
                    default: stage <= DONE;
                endcase
                step <= '0;
                elapsed <= '0;
                status <= '0;
            end else if (seen != '0) begin
                // Flags seen while quiet are cleared, so that each one raised is counted
                busy <= 1'b1;
                psel <= 1'b1;
                pwrite <= 1'b1;
                paddr <= STATUS;
                pwdata <= seen;
                reading <= 1'b0;
                seen <= '0;
            end else if (since_poll >= POLL && stage != DONE && stage != FAILED) begin
                // STATUS poll
                since_poll <= '0;
                busy <= 1'b1;
                psel <= 1'b1;
                pwrite <= 1'b0;
                paddr <= STATUS;
                reading <= 1'b1;
            end
        end
    end
endmodule
