`timescale 1ns / 1ps

module sequencer_tb;

    localparam int DWELL = 128;
    localparam int SETTLE = 64;
    localparam int SWEEP = 16 * DWELL;
    localparam int HALF_PERIOD = 10;
    localparam int PERIOD = 2 * HALF_PERIOD;
    localparam int SEED = 20261223;
    localparam int RANDOM_STEPS = 200000;

    logic clk = 1'b0;
    logic rst_n;
    logic test_en;
    logic [3:0] code_in;
    logic [3:0] gain;
    logic strobe;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .test_en(test_en),
        .code_in(code_in),
        .gain(gain),
        .strobe(strobe)
    );

    // reference model, counting clock edges from the second edge after the last clear, because
    // the first edge only starts the sweep and gives code 0 its whole SETTLE clocks
    logic model_running = 1'b0;
    int model_count = 0;
    int checks = 0;
    int failures = 0;
    int seed = SEED;

    function automatic logic [3:0] model_gain();
        if (test_en !== 1'b1) return code_in;
        if (model_count >= SWEEP) return 4'd15;
        return 4'(model_count / DWELL);
    endfunction

    function automatic logic model_strobe();
        if (rst_n !== 1'b1 || test_en !== 1'b1) return 1'b0;
        return model_count < SWEEP && (model_count % DWELL) >= SETTLE;
    endfunction

    function automatic void model_clear();
        model_running = 1'b0;
        model_count = 0;
    endfunction

    task automatic check(input string where);
        checks++;
        if (gain !== model_gain() || strobe !== model_strobe()) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t (%s): gain %0d strobe %b, expected %0d %b, count %0d",
                         $time, where, gain, strobe, model_gain(), model_strobe(), model_count);
        end
    endtask

    task automatic expect_true(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 20) $display("failed at %0t: %s", $time, what);
        end
    endtask

    // stimulus, never within 1 ns of a clock edge
    task automatic cycle(input int low = HALF_PERIOD);
        #(low - 1);
        check("before edge");
        #1 clk = 1'b1;
        if (rst_n === 1'b1 && test_en === 1'b1) begin
            if (!model_running) model_running = 1'b1;
            else if (model_count < SWEEP) model_count++;
        end
        #1 check("after edge");
        #(HALF_PERIOD - 1) clk = 1'b0;
    endtask

    task automatic cycles(input int count);
        repeat (count) cycle();
    endtask

    task automatic set_test_en(input logic value);
        test_en = value;
        if (value !== 1'b1) model_clear();
        #1 check("test_en change");
    endtask

    task automatic set_rst_n(input logic value);
        rst_n = value;
        if (value !== 1'b1) model_clear();
        #1 check("rst_n change");
    endtask

    task automatic set_code(input logic [3:0] value);
        code_in = value;
        #1 check("code_in change");
    endtask

    // sweep measured on the outputs alone
    task automatic measure_sweep(input int hold, output int windows);
        int since_change;
        int window_length;
        int expected_code;
        logic [3:0] last_gain;
        logic last_strobe;

        windows = 0;
        since_change = 0;
        window_length = 0;
        expected_code = 0;
        last_gain = gain;
        last_strobe = strobe;
        expect_true(gain == 4'd0 && strobe == 1'b0, "sweep starts at code 0 with strobe low");

        repeat (SWEEP + hold) begin
            cycle();
            if (gain != last_gain) begin
                expect_true(!last_strobe || window_length == DWELL - SETTLE, "window lasts to the end of the dwell");
                expect_true(gain == last_gain + 4'd1, "gain steps by one");
                expect_true(since_change == (last_gain == 4'd0 ? DWELL : DWELL - 1),
                            "each code is held for DWELL clocks, code 0 from the first edge after test_en");
                since_change = 0;
            end else begin
                since_change++;
            end
            if (strobe && !last_strobe) begin
                windows++;
                window_length = 0;
                expect_true(since_change == (gain == 4'd0 ? SETTLE + 1 : SETTLE),
                            "strobe rises SETTLE clocks after the code change, code 0 from the first edge after test_en");
                expect_true(gain == 4'(expected_code), "one window for each code in order");
                expected_code++;
            end
            if (strobe) window_length++;
            if (!strobe && last_strobe)
                expect_true(window_length == DWELL - SETTLE, "window length");
            last_gain = gain;
            last_strobe = strobe;
        end
        expect_true(gain == 4'd15 && strobe == 1'b0, "gain holds 15 with strobe low after the sweep");
    endtask

    // strobe against the time of test_en and of each code change, on the outputs alone
    realtime enable_time = 0.0;
    realtime change_time = 0.0;
    realtime strobe_time = 0.0;

    always @(posedge test_en) enable_time = $realtime;

    always @(gain) if (test_en === 1'b1) change_time = $realtime;

    always @(posedge strobe) begin
        strobe_time = $realtime;
        expect_true(strobe_time - enable_time >= SETTLE * PERIOD,
                    "strobe rises at least SETTLE clock periods after test_en");
        expect_true(strobe_time - change_time >= SETTLE * PERIOD,
                    "strobe rises at least SETTLE clock periods after the code change");
    end

    // test_en rising lead ns before a clock edge, with the clock at its own period throughout
    task automatic enable_before_edge(input int lead, output realtime delay);
        realtime rise;
        set_test_en(1'b0);
        cycles(2);
        fork
            cycles(2);
            begin
                #(3 * HALF_PERIOD - lead);
                rise = $realtime;
                set_test_en(1'b1);
            end
        join
        repeat (SETTLE + 2) if (strobe !== 1'b1) cycle();
        expect_true(strobe === 1'b1 && gain == 4'd0, "a window for code 0");
        delay = (strobe_time > rise) ? strobe_time - rise : 0.0;
        expect_true(delay >= SETTLE * PERIOD && delay < (SETTLE + 1) * PERIOD,
                    "first strobe between SETTLE and SETTLE + 1 clock periods after test_en");
    endtask

    // random traffic
    task automatic random_step();
        int choice;
        // test_en stays high long enough for whole sweeps
        choice = $unsigned($random(seed)) % 10000;
        if (choice < (test_en ? 1 : 300)) begin
            set_test_en(!test_en);
        end else if (choice == 300) begin
            set_rst_n(1'b0);
            if ($unsigned($random(seed)) % 2) cycles(1 + $unsigned($random(seed)) % 3);
            set_rst_n(1'b1);
        end else if (choice > 300 && choice < 600) begin
            set_code(4'($random(seed)));
        end else if (choice >= 600 && choice < (test_en ? 601 : 630)) begin
            // clock stopped while the inputs move
            repeat (1 + $unsigned($random(seed)) % 6) begin
                case ($unsigned($random(seed)) % 4)
                    0: set_test_en(!test_en);
                    1: set_rst_n(!rst_n);
                    default: set_code(4'($random(seed)));
                endcase
                #($unsigned($random(seed)) % 200);
            end
            if (rst_n !== 1'b1) set_rst_n(1'b1);
        end else begin
            cycle();
        end
    endtask

    int windows_first;
    int windows_restart;
    int windows_async;
    int leads[7] = '{2, 5, 9, 10, 11, 15, 18};
    realtime enable_delay;
    realtime shortest_delay;
    realtime longest_delay;
    int random_windows;
    int random_sweeps;
    logic random_last_strobe;

    initial begin
        // power-up with the inputs unknown
        #1;
        rst_n = 1'b0;
        test_en = 1'b0;
        code_in = 4'd5;
        #1 check("power-up");
        cycles(3);
        set_rst_n(1'b1);

        // combinational path, clk stopped
        for (int code = 0; code < 16; code++) begin
            set_code(4'(code));
            expect_true(gain == 4'(code) && strobe == 1'b0, "gain follows code_in with no clock");
        end
        repeat (20) set_code(4'($random(seed)));
        cycles(5);

        // whole sweep and a long hold
        set_test_en(1'b1);
        measure_sweep(6 * DWELL, windows_first);
        expect_true(windows_first == 16, "a whole sweep has 16 windows");

        // test_en falls within a window
        set_test_en(1'b0);
        set_code(4'd12);
        set_test_en(1'b1);
        cycles(6 * DWELL + SETTLE + 10);
        expect_true(strobe == 1'b1 && gain == 4'd6, "inside the window of code 6");
        code_in = 4'd3;
        test_en = 1'b0;
        model_clear();
        #0.1;
        checks++;
        if (strobe !== 1'b0 || gain !== 4'd3) begin
            failures++;
            $display("failed at %0t: strobe and gain did not follow test_en at once", $time);
        end
        #0.9 check("test_en fall");
        repeat (10) begin
            cycle();
            set_code(4'($random(seed)));
        end

        // restart
        set_test_en(1'b1);
        measure_sweep(2 * DWELL, windows_restart);
        expect_true(windows_restart == 16, "a restarted sweep has 16 windows");

        // test_en falls and rises again, clk stopped
        set_test_en(1'b0);
        set_test_en(1'b1);
        cycles(9 * DWELL + SETTLE + 3);
        expect_true(strobe == 1'b1 && gain == 4'd9, "inside the window of code 9");
        #100;
        set_test_en(1'b0);
        set_code(4'd7);
        set_code(4'd14);
        #100;
        set_test_en(1'b1);
        expect_true(gain == 4'd0 && strobe == 1'b0, "cleared with no clock edge");
        #100;
        measure_sweep(DWELL, windows_async);
        expect_true(windows_async == 16, "a sweep after a clear with no clock has 16 windows");

        // rst_n mid-sweep, clk stopped, then running
        set_test_en(1'b0);
        set_test_en(1'b1);
        cycles(4 * DWELL + 70);
        set_rst_n(1'b0);
        expect_true(gain == 4'd0 && strobe == 1'b0, "rst_n clears with no clock edge");
        set_rst_n(1'b1);
        cycles(3 * DWELL + 5);
        set_rst_n(1'b0);
        cycles(4);
        set_rst_n(1'b1);
        cycles(SWEEP + DWELL);

        // test_en at several phases of the clock
        shortest_delay = 0.0;
        longest_delay = 0.0;
        foreach (leads[index]) begin
            enable_before_edge(leads[index], enable_delay);
            if (index == 0 || enable_delay < shortest_delay) shortest_delay = enable_delay;
            if (index == 0 || enable_delay > longest_delay) longest_delay = enable_delay;
        end

        // random traffic, fixed seed
        random_windows = 0;
        random_sweeps = 0;
        random_last_strobe = strobe;
        repeat (RANDOM_STEPS) begin
            random_step();
            if (strobe && !random_last_strobe) begin
                random_windows++;
                if (gain == 4'd15) random_sweeps++;
            end
            random_last_strobe = strobe;
        end

        $display("failures = %0d", failures);
        $display("sequencer bench: %0d checks; windows %0d, %0d and %0d in the directed sweeps, %0d in random traffic with %0d whole sweeps",
                 checks, windows_first, windows_restart, windows_async, random_windows, random_sweeps);
        $display("first strobe %.2f to %.2f clock periods after test_en over %0d phases",
                 shortest_delay / PERIOD, longest_delay / PERIOD, $size(leads));
        if (failures != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
