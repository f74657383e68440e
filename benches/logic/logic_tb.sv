// Self-checking testbench of mazik_ctrl around a model of the oscillator and loop.
// The oscillator runs at its band's frequency while parked. Once released, the
// feedback phase error x (in feedback cycles) and frequency error y follow a
// critically damped second-order loop that settles in about 2 µs, with the
// frequency held inside the band's tuning range, so a band that cannot reach
// 2.4 GHz never settles and phase_wide stays high.
`timescale 1ps / 1ps

module logic_tb;

    // Reference at 100 MHz, rising edges at 5 ns + k 10 ns
    localparam real REFERENCE_HZ   = 100.0e6;
    localparam real REFERENCE_EDGE = 5.0e-9;
    localparam real WIDE_SECONDS   = 1.0e-9;
    localparam real BIAS_SECONDS   = 1.0e-6;
    localparam real START_SECONDS  = 0.3e-6;

    // Free-running divider (cases free_divider, free_divider_fast and free_divider_cml).
    // On transistors the feedback chain stands still with the tank still, which dead_oscillator
    // covers. Driven by a ring of 4.4 to 5.2 GHz, the rate that earlier CML cells free-ran at, the
    // feedback buffer and TSPC stages follow at fast and typical, so div8 runs at 1.1 to 1.3 GHz
    // and fb_clk at a third of that (doc/notes/divider-free-running-chain.md). The CML case runs
    // the faster end. The two lower rates are not measured and stand for a slower ring.
    localparam real FREE_DIV8_HZ          = 290.0e6;
    localparam real FREE_FEEDBACK_HZ      = FREE_DIV8_HZ / 3.0;
    localparam real FREE_FAST_DIV8_HZ     = 360.0e6;
    localparam real FREE_FAST_FEEDBACK_HZ = FREE_FAST_DIV8_HZ / 3.0;
    localparam real FREE_CML_DIV8_HZ      = 1.3e9;
    localparam real FREE_CML_FEEDBACK_HZ  = FREE_CML_DIV8_HZ / 3.0;

    localparam logic [5:0] CTRL         = 6'h00;
    localparam logic [5:0] BAND         = 6'h04;
    localparam logic [5:0] STATUS       = 6'h08;
    localparam logic [5:0] MON_WINDOW   = 6'h0c;
    localparam logic [5:0] MON_LOW      = 6'h10;
    localparam logic [5:0] MON_HIGH     = 6'h14;
    localparam logic [5:0] MON_COUNT    = 6'h18;
    localparam logic [5:0] MON_TIMEOUT  = 6'h1c;
    localparam logic [5:0] SEARCH_COUNT = 6'h20;

    localparam logic [15:0] LOCKED    = 16'h01;
    localparam logic [15:0] CAL_DONE  = 16'h02;
    localparam logic [15:0] CAL_FAIL  = 16'h04;
    localparam logic [15:0] LOCK_LOST = 16'h08;
    localparam logic [15:0] FREQ_ERR  = 16'h10;
    localparam logic [15:0] REF_LOST  = 16'h20;
    localparam logic [15:0] STICKY    = 16'h3c;

    // Control bits
    localparam logic [15:0] ENABLE      = 16'h1;
    localparam logic [15:0] RESTART     = 16'h2;
    localparam logic [15:0] MANUAL_BAND = 16'h4;
    localparam logic [15:0] IRQ_ENABLE  = 16'h8;

    logic        pclk = 1'b0;
    // Starts high so that the first reset is an edge, as the flops' asynchronous reset needs
    logic        presetn = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;
    logic        pready;
    logic        irq;
    logic        ref_clk = 1'b0;
    logic        fb_clk = 1'b0;
    logic        div8 = 1'b0;
    logic        phase_wide = 1'b0;
    logic        bias_en;
    logic        osc_en;
    logic        pump_en;
    logic        park;
    logic [3:0]  band;

    mazik_ctrl dut (.*);

    // Case settings
    string case_name;
    string table_file;
    int    expected_bands;
    real   park_v;
    real   window_low_v;
    real   window_high_v;
    real   band_park_hz [16];
    real   band_low_hz  [16];
    real   band_high_hz [16];

    bit    reference_running = 1'b1;
    bit    oscillator_dead = 1'b0;
    real   oscillator_extra = 0.0;
    real   free_div8_hz = 0.0;
    real   free_feedback_hz = 0.0;
    real   offset_seconds = 0.0;
    real   loop_omega = 3.0e6;
    real   release_error = 0.0;
    real   release_time = 0.0;
    int    forced_wide = 0;

    // Model state
    real   phase;
    real   frequency_error;
    real   phase_error;
    real   phase_shift;
    bit    released = 1'b0;
    bit    clamped = 1'b0;
    real   bias_time = 0.0;
    real   osc_time = 0.0;
    real   oscillator_start = -1.0;
    bit    oscillator_running = 1'b0;
    real   first_div8_edge = -1.0;
    real   first_band_change = -1.0;
    real   first_release = -1.0;
    bit    watch_release = 1'b0;
    int    released_unreferenced = 0;

    int    checks = 0;
    int    failures = 0;
    real   enable_time;

    // Checks
    task automatic check(input bit condition, input string name);
        checks++;
        if (condition) begin
            $display("pass %s", name);
        end else begin
            failures++;
            $display("FAIL %s at %0.3f us", name, now_us());
        end
    endtask

    function automatic real now_us();
        return $realtime * 1.0e-6;
    endfunction

    function automatic real seconds();
        return $realtime * 1.0e-12;
    endfunction

    // Clocks
    initial forever #5200 pclk = ~pclk;

    initial forever begin
        #5000;
        ref_clk = reference_running ? ~ref_clk : 1'b0;
    end

    always @(posedge bias_en) bias_time = seconds();
    always @(posedge osc_en)  osc_time = seconds();

    // Band limits over the tuning window
    function automatic real band_minimum(input int code);
        return band_low_hz[code] < band_high_hz[code] ? band_low_hz[code] : band_high_hz[code];
    endfunction

    function automatic real band_maximum(input int code);
        return band_low_hz[code] > band_high_hz[code] ? band_low_hz[code] : band_high_hz[code];
    endfunction

    // Phase error against the reference edge, in feedback cycles
    function automatic real reference_phase(input real time_seconds);
        return (time_seconds - offset_seconds - REFERENCE_EDGE) * REFERENCE_HZ;
    endfunction

    // Oscillator and loop, one step per div8 edge
    initial begin
        real step;
        real next_edge;
        real oscillator_hz;
        real lowest;
        real highest;
        int  edge_count;

        forever begin
            div8 = 1'b0;
            fb_clk = 1'b0;
            released = 1'b0;
            oscillator_running = 1'b0;
            wait (bias_en && osc_en && !oscillator_dead);
            oscillator_start = (bias_time + BIAS_SECONDS > osc_time ? bias_time + BIAS_SECONDS : osc_time)
                               + START_SECONDS + oscillator_extra;
            if (oscillator_start > seconds())
                #((oscillator_start - seconds()) * 1.0e12);
            oscillator_running = 1'b1;
            next_edge = seconds();
            phase = 0.0;
            edge_count = 0;
            frequency_error = 0.0;
            while (bias_en && osc_en) begin
                if (free_div8_hz > 0.0) begin
                    oscillator_hz = 8.0 * free_div8_hz;
                    released = 1'b0;
                end else if (park || !pump_en) begin
                    oscillator_hz = band_park_hz[band];
                    released = 1'b0;
                end else begin
                    if (!released) begin
                        released = 1'b1;
                        frequency_error = band_park_hz[band] / 24.0 - REFERENCE_HZ;
                        phase_shift = $floor(phase - reference_phase(next_edge) + 0.5);
                        if (release_error != 0.0)
                            phase = reference_phase(next_edge) + phase_shift + release_error;
                        release_time = seconds();
                    end
                    phase_error = phase - reference_phase(next_edge) - phase_shift;
                    oscillator_hz = 24.0 * (REFERENCE_HZ + frequency_error);
                    lowest = band_minimum(int'(band));
                    highest = band_maximum(int'(band));
                    clamped = oscillator_hz < lowest || oscillator_hz > highest;
                    if (oscillator_hz < lowest) oscillator_hz = lowest;
                    if (oscillator_hz > highest) oscillator_hz = highest;
                    frequency_error = oscillator_hz / 24.0 - REFERENCE_HZ;
                end

                // One sixth of a feedback cycle
                step = 4.0 / oscillator_hz;
                if (released)
                    frequency_error += (-loop_omega * loop_omega * phase_error
                                        - 2.0 * loop_omega * frequency_error) * step;
                next_edge += step;
                phase += 1.0 / 6.0;
                #(next_edge * 1.0e12 - $realtime);
                div8 = ~div8;
                if (first_div8_edge < 0.0)
                    first_div8_edge = seconds();
                edge_count++;
                if (edge_count % 3 == 0 && free_feedback_hz == 0.0)
                    fb_clk = ~fb_clk;
            end
        end
    end

    // fb_clk of a free-running divider, at its own rate
    initial forever begin
        wait (free_feedback_hz > 0.0 && oscillator_running);
        #(0.5e12 / free_feedback_hz);
        fb_clk = oscillator_running ? ~fb_clk : 1'b0;
    end

    // First release of the loop
    always @(negedge park)
        if (first_release < 0.0 && first_div8_edge >= 0.0)
            first_release = seconds();

    // First band change of the search
    always @(band)
        if (first_band_change < 0.0 && first_div8_edge >= 0.0 && band != 4'b1000)
            first_band_change = seconds();

    // The loop released while the reference is stopped, once watched
    always @(posedge pclk)
        if (watch_release && !reference_running && (!park || pump_en))
            released_unreferenced++;

    // phase_wide, sampled 0.5 ns after each reference edge
    always @(posedge ref_clk) begin
        #500;
        if (forced_wide > 0) begin
            phase_wide = 1'b1;
            forced_wide--;
        end else if (released) begin
            phase_wide = clamped || (phase_error > 0.0 ? phase_error : -phase_error) / REFERENCE_HZ > WIDE_SECONDS;
        end else begin
            phase_wide = 1'b0;
        end
    end

    // APB master
    task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
        @(posedge pclk);
        #100 psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
        @(posedge pclk);
        #100 penable = 1'b1;
        @(posedge pclk);
        #100 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
        @(posedge pclk);
        #100 psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
        @(posedge pclk);
        #100 penable = 1'b1;
        @(posedge pclk);
        data = prdata;
        #100 psel = 1'b0; penable = 1'b0;
    endtask

    task automatic wait_us(input real time_us);
        #(time_us * 1.0e6);
    endtask

    // Poll STATUS every 100 ns until a bit in mask is set or the time runs out
    task automatic wait_status(input logic [15:0] mask, input real limit_us, output logic [15:0] status);
        real stop;
        stop = now_us() + limit_us;
        apb_read(STATUS, status);
        while ((status & mask) == 0 && now_us() < stop) begin
            wait_us(0.1);
            apb_read(STATUS, status);
        end
    endtask

    task automatic read_table();
        int file;
        int code;
        int fields;
        file = $fopen(table_file, "r");
        if (file == 0) begin
            $display("error: cannot open %s", table_file);
            $finish;
        end
        fields = $fscanf(file, "%f %f %f\n", park_v, window_low_v, window_high_v);
        if (fields != 3) begin
            $display("error: %s has no window line", table_file);
            $finish;
        end
        for (code = 0; code < 16; code++) begin
            fields = $fscanf(file, "%f %f %f\n", band_park_hz[code], band_low_hz[code], band_high_hz[code]);
            if (fields != 3) begin
                $display("error: %s has no line for band %0d", table_file, code);
                $finish;
            end
        end
        $fclose(file);
    endtask

    task automatic reset();
        #1000 presetn = 1'b0;
        #20000 presetn = 1'b1;
        #20000;
    endtask

    task automatic reset_and_start(input logic [15:0] control);
        reset();
        enable_time = now_us();
        apb_write(CTRL, control);
    endtask

    // Cold start and lock, with the search's choice and the lock time
    task automatic expect_lock(input string name, input real limit_us);
        logic [15:0] status;
        logic [15:0] value;
        wait_status(LOCKED, limit_us, status);
        check((status & LOCKED) != 0, {name, " locked"});
        check((status & CAL_DONE) != 0, {name, " cal_done"});
        check((status & STICKY) == 0, {name, " no sticky flag"});
        check(irq == 1'b0, {name, " no irq"});
        check(now_us() - enable_time <= limit_us, {name, " lock time"});
        $display("lock_time_us = %0.2f acquisition_us = %0.2f band = %0d",
                 now_us() - enable_time, now_us() - release_time * 1.0e6, band);
        if (expected_bands != 0)
            check(expected_bands[int'(band)] == 1'b1, {name, " band chosen"});
        apb_read(BAND, value);
        check(value[7:4] == band, {name, " BAND.selected"});
        check(park == 1'b0 && pump_en == 1'b1, {name, " released"});
    endtask

    // Sticky flag within a time limit, with its irq
    task automatic expect_flag(input string name, input logic [15:0] flag, input real limit_us);
        logic [15:0] status;
        wait_status(flag, limit_us, status);
        check((status & flag) != 0, {name, " flag"});
        #50000;
        check(irq == 1'b1, {name, " irq"});
    endtask

    // Feedback locked at an offset for 10^4 reference cycles with no flag
    task automatic run_quiet(input real offset_ps);
        logic [15:0] status;
        reset_and_start(ENABLE | IRQ_ENABLE);
        expect_lock("quiet", 25.0);
        offset_seconds = offset_ps * 1.0e-12;
        wait_us(25.0);
        apb_write(STATUS, STICKY);
        wait_us(100.0);
        apb_read(STATUS, status);
        check(status == (LOCKED | CAL_DONE), "quiet no flag over 10^4 cycles");
        check(irq == 1'b0, "quiet no irq");
    endtask

    task automatic run_miss();
        logic [15:0] status;
        reset();
        apb_write(MON_WINDOW, 16'd4096);
        apb_write(MON_LOW, 16'd4094);
        apb_write(MON_HIGH, 16'd4098);
        apb_write(CTRL, ENABLE | IRQ_ENABLE);
        enable_time = now_us();
        expect_flag("miss cal_fail", CAL_FAIL, 30.0);
        apb_read(STATUS, status);
        check((status & (LOCKED | CAL_DONE)) == 0, "miss never locked");
        expect_flag("miss freq_err", FREQ_ERR, 100.0);
    endtask

    // Reference stopped after lock, then disabled and cleared (step 1), enabled again
    // before it returns (step 2), and back after the re-enable (step 3)
    task automatic run_stopped(input int last_step);
        logic [15:0] status;
        real         return_us;
        reset_and_start(ENABLE | IRQ_ENABLE);
        expect_lock(case_name, 25.0);
        reference_running = 1'b0;
        expect_flag("stopped reference", REF_LOST, 1.5);

        apb_write(CTRL, IRQ_ENABLE);
        // osc_en and the release gate follow the write by one pclk cycle
        @(posedge pclk);
        #100 watch_release = 1'b1;
        apb_write(STATUS, STICKY);
        wait_us(2.0);
        apb_read(STATUS, status);
        $display("status after disable and clear = %h", status);
        check(status == 16'h0, "stopped_disable STATUS clear and held clear");
        check(irq == 1'b0, "stopped_disable no irq");
        check(park && !pump_en, "stopped_disable parked, pump off");
        check(released_unreferenced == 0, "stopped_disable never released while disabled");
        if (last_step == 1) return;

        apb_write(CTRL, ENABLE | IRQ_ENABLE);
        wait_us(1.5);
        apb_read(STATUS, status);
        check((status & (LOCKED | CAL_DONE)) == 0, "stopped_reenable not locked, no cal_done");
        expect_flag("stopped_reenable ref_lost again", REF_LOST, 3.0);
        apb_read(STATUS, status);
        check((status & (LOCKED | CAL_DONE)) == 0, "stopped_reenable still not locked");
        check(bias_en && osc_en, "stopped_reenable enables on pclk");
        check(released_unreferenced == 0, "stopped_reenable never released without a reference");
        if (last_step == 2) return;

        return_us = now_us();
        reference_running = 1'b1;
        watch_release = 1'b0;
        wait_us(1.0);
        apb_write(STATUS, STICKY);
        enable_time = return_us;
        expect_lock(case_name, 25.0);
        $display("lock after the reference returned = %0.2f us", now_us() - return_us);
        check(now_us() - return_us > 11.0, "stopped_return locked only after a full band search");
    endtask

    // A long window across a relock, after a restart (enable_off low) or CTRL.enable off and on
    task automatic run_window_relock(input bit enable_off);
        logic [15:0] status;
        logic [15:0] value;
        real         stop;
        real         window_end;
        reset_and_start(ENABLE | IRQ_ENABLE);
        expect_lock(case_name, 25.0);
        apb_write(MON_WINDOW, 16'd4096);
        apb_write(MON_LOW, 16'd4094);
        apb_write(MON_HIGH, 16'd4098);

        // End of a window of 4096, seen as its count
        stop = now_us() + 60.0;
        apb_read(MON_COUNT, value);
        while ((value < 16'd4094 || value > 16'd4098) && now_us() < stop) begin
            wait_us(0.1);
            apb_read(MON_COUNT, value);
        end
        window_end = now_us();
        check(value >= 16'd4094 && value <= 16'd4098, {case_name, " window of 4096 counted"});
        apb_read(STATUS, status);
        check((status & STICKY) == 0, {case_name, " no flag before the relock"});

        // Relock 3 us into the next window
        wait_us(3.0);
        enable_time = now_us();
        if (enable_off) begin
            apb_write(CTRL, IRQ_ENABLE);
            wait_us(2.0);
            apb_write(CTRL, ENABLE | IRQ_ENABLE);
        end else begin
            apb_write(CTRL, ENABLE | IRQ_ENABLE | RESTART);
        end
        wait_us(1.0);
        check(park && !dut.locked, {case_name, " searching again"});
        expect_lock(case_name, 25.0);

        // The window across the relock ends, then one window wholly in lock
        wait_us(window_end + 41.5 - now_us());
        apb_read(MON_COUNT, value);
        $display("window across the relock = %0d", value);
        check(value < 16'd4094 || value > 16'd4098, {case_name, " window across the relock outside the bounds"});
        apb_read(STATUS, status);
        check((status & STICKY) == 0, {case_name, " window across the relock not judged"});
        wait_us(41.0);
        apb_read(MON_COUNT, value);
        $display("window after the relock = %0d", value);
        check(value >= 16'd4094 && value <= 16'd4098, {case_name, " window after the relock counted"});
        apb_read(STATUS, status);
        check(status == (LOCKED | CAL_DONE), {case_name, " no flag after the relock"});
        check(irq == 1'b0, {case_name, " no irq"});
    endtask

    // Johnson states of the div8 counter
    function automatic bit johnson_legal(input logic [7:0] state);
        logic [7:0] legal;
        legal = '0;
        for (int i = 0; i < 16; i++) begin
            if (state == legal) return 1'b1;
            legal = {legal[6:0], ~legal[7]};
        end
        return 1'b0;
    endfunction

    function automatic logic [7:0] johnson_next(input logic [7:0] state);
        return {state[6:0], ~state[7]};
    endfunction

    // Every state of the div8 counter set through the simulator, then clocked until it is legal
    task automatic run_div8_states();
        int         worst;
        int         stuck;
        int         wrong_step;
        int         edges;
        logic [7:0] state;
        reset();
        for (int i = 0; i < 4; i++) begin
            #1667 div8 = 1'b1;
            #1667 div8 = 1'b0;
        end
        worst = 0;
        stuck = 0;
        wrong_step = 0;
        for (int start = 0; start < 256; start++) begin
            force dut.div8_count.johnson = 8'(start);
            #100;
            release dut.div8_count.johnson;
            #100;
            edges = 0;
            while (!johnson_legal(dut.div8_count.johnson) && edges < 64) begin
                #1467 div8 = 1'b1;
                #1667 div8 = 1'b0;
                edges++;
            end
            if (!johnson_legal(dut.div8_count.johnson)) stuck++;
            if (edges > worst) worst = edges;
            // Sixteen legal steps afterwards
            for (int step = 0; step < 16; step++) begin
                state = dut.div8_count.johnson;
                #1467 div8 = 1'b1;
                #1667 div8 = 1'b0;
                if (dut.div8_count.johnson != johnson_next(state)) wrong_step++;
            end
        end
        $display("div8 states that never reach the sequence = %0d, most edges to reach it = %0d", stuck, worst);
        check(stuck == 0, "div8 every state reaches the sequence");
        check(worst <= 13, "div8 every state reaches the sequence within 13 edges");
        check(wrong_step == 0, "div8 sequence of sixteen states once reached");
    endtask

    // One bit of the div8 counter flipped through the simulator after lock, then a new calibration
    task automatic run_div8_upset();
        logic [7:0] state;
        logic [7:0] upset;
        reset_and_start(ENABLE | IRQ_ENABLE);
        expect_lock(case_name, 25.0);
        @(negedge div8);
        #100;
        state = dut.div8_count.johnson;
        upset = state;
        for (int i = 0; i < 8; i++)
            if (johnson_legal(upset)) upset = state ^ (8'd1 << i);
        force dut.div8_count.johnson = upset;
        #10;
        release dut.div8_count.johnson;
        $display("div8 counter %b upset to %b", state, upset);
        check(!johnson_legal(upset), "div8_upset state outside the sequence");
        wait_us(0.1);
        check(johnson_legal(dut.div8_count.johnson), "div8_upset counter back in the sequence");
        enable_time = now_us();
        apb_write(CTRL, ENABLE | IRQ_ENABLE | RESTART);
        wait_us(1.0);
        check(park && !dut.locked, "div8_upset searching again");
        expect_lock("div8_upset calibration after the upset", 25.0);
    endtask

    // Reference gap of gap_cycles missing edges during the first trial's count
    task automatic run_reference_gap(input int gap_cycles);
        reset_and_start(ENABLE | IRQ_ENABLE);
        wait_us(2.5);
        @(posedge ref_clk);
        reference_running = 1'b0;
        #((gap_cycles + 1) * 10000 - 2500);
        reference_running = 1'b1;
        $display("reference gap of %0d cycles at %0.3f us", gap_cycles, now_us());
        expect_lock(case_name, 35.0);
        // Four trials take 10.9 us, and each trial counted again 2.73 us more
        $display("first release %0.2f us after the first div8 edge", (first_release - first_div8_edge) * 1.0e6);
    endtask

    // Every register written and read back
    task automatic run_registers();
        logic [15:0] value;

        // Reset values
        apb_read(CTRL, value);         check(value == 16'h0, "CTRL reset");
        apb_read(BAND, value);         check(value == 16'h88, "BAND reset");
        apb_read(STATUS, value);       check(value == 16'h0, "STATUS reset");
        apb_read(MON_WINDOW, value);   check(value == 16'd1024, "MON_WINDOW reset");
        apb_read(MON_LOW, value);      check(value == 16'd1022, "MON_LOW reset");
        apb_read(MON_HIGH, value);     check(value == 16'd1026, "MON_HIGH reset");
        apb_read(MON_COUNT, value);    check(value == 16'd0, "MON_COUNT reset");
        apb_read(MON_TIMEOUT, value);  check(value == 16'd64, "MON_TIMEOUT reset");
        apb_read(SEARCH_COUNT, value); check(value == 16'd0, "SEARCH_COUNT reset");
        apb_read(6'h24, value);        check(value == 16'h0, "unmapped address reads 0");
        check(pready == 1'b1, "pready high");

        // Read and write
        apb_write(CTRL, MANUAL_BAND | IRQ_ENABLE);
        apb_read(CTRL, value);         check(value == (MANUAL_BAND | IRQ_ENABLE), "CTRL written");
        apb_write(CTRL, 16'h0);
        apb_write(BAND, 16'hfff5);
        apb_read(BAND, value);         check(value == 16'h85, "BAND override written, selected read only");
        apb_write(MON_WINDOW, 16'd300);
        apb_read(MON_WINDOW, value);   check(value == 16'd300, "MON_WINDOW written");
        apb_write(MON_WINDOW, 16'd5);
        apb_read(MON_WINDOW, value);   check(value == 16'd16, "MON_WINDOW held at 16");
        apb_write(MON_WINDOW, 16'd5000);
        apb_read(MON_WINDOW, value);   check(value == 16'd4096, "MON_WINDOW held at 4096");
        apb_write(MON_LOW, 16'ha5a5);
        apb_read(MON_LOW, value);      check(value == 16'ha5a5, "MON_LOW written");
        apb_write(MON_HIGH, 16'h5a5a);
        apb_read(MON_HIGH, value);     check(value == 16'h5a5a, "MON_HIGH written");
        apb_write(MON_COUNT, 16'h1234);
        apb_read(MON_COUNT, value);    check(value == 16'h0, "MON_COUNT read only");
        apb_write(MON_TIMEOUT, 16'd200);
        apb_read(MON_TIMEOUT, value);  check(value == 16'd200, "MON_TIMEOUT written");
        apb_write(MON_TIMEOUT, 16'd10);
        apb_read(MON_TIMEOUT, value);  check(value == 16'd48, "MON_TIMEOUT held at 48");
        apb_write(SEARCH_COUNT, 16'h1234);
        apb_read(SEARCH_COUNT, value); check(value == 16'h0, "SEARCH_COUNT read only");
        apb_write(STATUS, 16'hffff);
        apb_read(STATUS, value);       check(value == 16'h0, "STATUS read only when clear");
        check(bias_en == 1'b0 && osc_en == 1'b0, "disabled outputs");

        // Defaults back, then a cold start that fills the read-only registers
        apb_write(BAND, 16'h8);
        apb_write(MON_WINDOW, 16'd1024);
        apb_write(MON_LOW, 16'd1022);
        apb_write(MON_HIGH, 16'd1026);
        apb_write(MON_TIMEOUT, 16'd64);
        enable_time = now_us();
        apb_write(CTRL, ENABLE | IRQ_ENABLE);
        expect_lock("registers", 25.0);
        wait_us(25.0);
        apb_read(MON_COUNT, value);    check(value >= 16'd1023 && value <= 16'd1025, "MON_COUNT after lock");
        $display("mon_count = %0d", value);
        apb_read(SEARCH_COUNT, value); check(value >= 16'd650 && value <= 16'd880, "SEARCH_COUNT after search");
        $display("search_count = %0d", value);

        // Sticky bit cleared by writing 1, and only by 1
        forced_wide = 4;
        wait_us(1.0);
        apb_read(STATUS, value);       check((value & LOCK_LOST) != 0, "STATUS lock_lost set");
        apb_write(CTRL, ENABLE);
        #50000 check(irq == 1'b0, "irq masked without irq_enable");
        apb_write(CTRL, ENABLE | IRQ_ENABLE);
        #50000 check(irq == 1'b1, "irq with irq_enable");
        apb_write(STATUS, ~LOCK_LOST);
        apb_read(STATUS, value);       check((value & LOCK_LOST) != 0, "STATUS lock_lost kept on write of 0");
        apb_write(STATUS, LOCK_LOST);
        apb_read(STATUS, value);       check((value & LOCK_LOST) == 0, "STATUS lock_lost cleared on write of 1");
        wait_us(2.0);
        check(irq == 1'b0, "irq low once cleared");
    endtask

    initial begin
        logic [15:0] status;
        logic [15:0] value;
        int          gap_cycles;

        if (!$value$plusargs("case=%s", case_name)) begin
            $display("error: no +case");
            $finish;
        end
        if (!$value$plusargs("table=%s", table_file)) begin
            $display("error: no +table");
            $finish;
        end
        if (!$value$plusargs("expect=%d", expected_bands))
            expected_bands = 0;
        read_table();

        // reference_gap_N: N reference edges missing during the first trial
        if ($sscanf(case_name, "reference_gap_%d", gap_cycles) == 1) begin
            run_reference_gap(gap_cycles);
        end else case (case_name)
            // Half a cycle of phase error at release and a slower loop
            "slow_acquisition": begin
                loop_omega = 1.3e6;
                release_error = 0.45;
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_lock(case_name, 25.0);
                check(now_us() - release_time * 1.0e6 > 3.0, "slow_acquisition took over 3 us");
            end

            "cold_start", "below_band", "retry": begin
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_lock(case_name, 25.0);
            end

            // Selected code never counted by the search; the retry counts it first
            "retry_recount": begin
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_lock(case_name, 30.0);
                apb_read(SEARCH_COUNT, value);
                $display("search_count = %0d", value);
                check(value > 16'd768, "retry_recount count of code 0");
            end

            "delayed_oscillator": begin
                oscillator_extra = 0.2e-6;
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_lock(case_name, 25.0);
                $display("osc_en after bias_en = %0.3f us, first trial ended %0.3f us after the first div8 edge",
                         (osc_time - bias_time) * 1.0e6, (first_band_change - first_div8_edge) * 1.0e6);
                check(osc_time - bias_time >= BIAS_SECONDS, "delayed_oscillator osc_en 1 us after bias_en");
                // The first trial ends 16 + 257 reference cycles after the logic sees div8 move
                check(first_band_change - first_div8_edge >= 2.73e-6 && first_band_change - first_div8_edge <= 2.82e-6,
                      "delayed_oscillator search started on the first div8 edge");
            end

            "dead_oscillator": begin
                oscillator_dead = 1'b1;
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_flag(case_name, CAL_FAIL, 2.5);
                check(park == 1'b1 && pump_en == 1'b0, "dead_oscillator parked");
            end

            // div8 free-running at a rate that no band code moves
            "free_divider", "free_divider_fast", "free_divider_cml": begin
                free_div8_hz = case_name == "free_divider" ? FREE_DIV8_HZ
                             : case_name == "free_divider_fast" ? FREE_FAST_DIV8_HZ : FREE_CML_DIV8_HZ;
                free_feedback_hz = case_name == "free_divider" ? FREE_FEEDBACK_HZ
                                 : case_name == "free_divider_fast" ? FREE_FAST_FEEDBACK_HZ : FREE_CML_FEEDBACK_HZ;
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_flag(case_name, CAL_FAIL, 8.0);
                $display("cal_fail %0.2f us after enable with div8 at %0.0f MHz", now_us() - enable_time,
                         free_div8_hz * 1.0e-6);
                apb_read(STATUS, status);
                check((status & LOCKED) == 0, {case_name, " not locked"});
            end

            "reference_held": begin
                reference_running = 1'b0;
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_flag(case_name, REF_LOST, 3.0);
                check(bias_en && osc_en, "reference_held enables on pclk");
                check(park == 1'b1 && pump_en == 1'b0, "reference_held parked");
            end

            "reference_stop": begin
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_lock(case_name, 25.0);
                reference_running = 1'b0;
                expect_flag(case_name, REF_LOST, 1.5);
                apb_read(STATUS, status);
                check((status & LOCKED) == 0, "reference_stop locked cleared");
            end

            "miss_fast_0p1", "miss_fast_1", "miss_slow_0p1", "miss_slow_1": run_miss();

            "wide_after_lock": begin
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_lock(case_name, 25.0);
                forced_wide = 3;
                wait_us(1.0);
                apb_read(STATUS, status);
                check((status & LOCK_LOST) == 0 && (status & LOCKED) != 0, "three wide cycles tolerated");
                forced_wide = 4;
                expect_flag(case_name, LOCK_LOST, 1.0);
                apb_read(STATUS, status);
                check((status & LOCKED) == 0, "wide_after_lock locked cleared");
                apb_write(STATUS, LOCK_LOST);
                wait_us(2.0);
                apb_read(STATUS, status);
                check(status == (LOCKED | CAL_DONE), "wide_after_lock relocked, lock_lost cleared");
            end

            "monitor_reprogram": begin
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_lock(case_name, 25.0);
                apb_write(MON_WINDOW, 16'd100);
                apb_write(MON_LOW, 16'd99);
                apb_write(MON_HIGH, 16'd101);
                wait_us(20.0);
                apb_read(MON_COUNT, value);
                $display("mon_count = %0d", value);
                check(value >= 16'd99 && value <= 16'd101, "window of 100");
                apb_read(STATUS, status);
                check((status & FREQ_ERR) == 0, "window of 100 within bounds");
                apb_write(MON_LOW, 16'd90);
                apb_write(MON_HIGH, 16'd95);
                expect_flag("bounds below the count", FREQ_ERR, 5.0);
                apb_write(MON_LOW, 16'd105);
                apb_write(MON_HIGH, 16'd110);
                wait_us(3.0);
                apb_write(STATUS, FREQ_ERR);
                expect_flag("bounds above the count", FREQ_ERR, 5.0);
                apb_write(MON_LOW, 16'd99);
                apb_write(MON_HIGH, 16'd101);
                wait_us(3.0);
                apb_write(STATUS, FREQ_ERR);
                wait_us(3.0);
                apb_read(STATUS, status);
                check((status & STICKY) == 0, "bounds restored around the count");
                // Window and bounds written together while locked, with no clear afterwards
                apb_write(MON_WINDOW, 16'd4096);
                apb_write(MON_LOW, 16'd4095);
                apb_write(MON_HIGH, 16'd4097);
                wait_us(135.0);
                apb_read(MON_COUNT, value);
                $display("mon_count = %0d", value);
                check(value >= 16'd4095 && value <= 16'd4097, "window of 4096");
                apb_read(STATUS, status);
                check((status & STICKY) == 0, "window of 4096 within bounds");
            end

            "stopped_disable":  run_stopped(1);
            "stopped_reenable": run_stopped(2);
            "stopped_return":   run_stopped(3);

            "restart_in_window": run_window_relock(1'b0);
            "enable_in_window":  run_window_relock(1'b1);

            "div8_states": run_div8_states();
            "div8_upset":  run_div8_upset();

            "quiet_lead": run_quiet(-50.0);
            "quiet_zero": run_quiet(0.0);
            "quiet_lag":  run_quiet(50.0);

            "registers": begin
                reset();
                run_registers();
            end

            "reset_in_search": begin
                reset_and_start(ENABLE | IRQ_ENABLE);
                wait_us(5.0);
                check(park == 1'b1 && band != 4'b1000, "reset_in_search in second trial");
                presetn = 1'b0;
                #1000;
                check(!bias_en && !osc_en && park && !pump_en && band == 4'b1000 && !irq && prdata == 0,
                      "reset_in_search outputs at reset values");
                #20000 presetn = 1'b1;
                #20000;
                apb_read(CTRL, value);
                check(value == 16'h0, "reset_in_search CTRL cleared");
                enable_time = now_us();
                apb_write(CTRL, ENABLE | IRQ_ENABLE);
                expect_lock(case_name, 25.0);
            end

            "restart": begin
                reset_and_start(ENABLE | IRQ_ENABLE);
                expect_lock(case_name, 25.0);
                enable_time = now_us();
                apb_write(CTRL, ENABLE | IRQ_ENABLE | RESTART);
                wait_us(1.0);
                apb_read(STATUS, status);
                check((status & (LOCKED | CAL_DONE)) == 0 && park, "restart searching again");
                expect_lock(case_name, 25.0);
                apb_read(CTRL, value);
                check(value == (ENABLE | IRQ_ENABLE), "restart reads 0");
            end

            // Manual band: a band that reaches 2.4 GHz locks, one that does not fails
            "manual_band": begin
                int good;
                good = 0;
                for (int code = 0; code < 16; code++)
                    if (expected_bands[code]) good = code;
                reset();
                apb_write(BAND, 16'(good));
                enable_time = now_us();
                apb_write(CTRL, ENABLE | IRQ_ENABLE | MANUAL_BAND);
                expect_lock(case_name, 10.0);
                apb_read(SEARCH_COUNT, value);
                check(value == 16'd0, "manual_band no search");
                apb_write(BAND, 16'd15);
                apb_write(CTRL, ENABLE | IRQ_ENABLE | MANUAL_BAND | RESTART);
                expect_flag("manual_band unreachable", CAL_FAIL, 10.0);
                check(band == 4'd15 && !park && pump_en, "manual_band left running in band 15");
                expect_flag("manual_band unreachable", FREQ_ERR, 30.0);
            end

            default: begin
                $display("error: unknown case %s", case_name);
                $finish;
            end
        endcase

        $display("case %s checks = %0d failures = %0d", case_name, checks, failures);
        $display("done");
        $finish;
    end

    // Bound on simulated time
    initial begin
        #400_000_000;
        $display("error: %s ran past 400 us", case_name);
        $finish;
    end

endmodule
