`timescale 1ns / 1ps

module reset_tb;

    localparam int TRIALS = 400;
    localparam int SEED = 1802;
    localparam int HALF_PERIOD = 10;
    localparam int DWELL = 128;

    // power-up state, with test_en low before any process starts
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test_en = 1'b0;
    logic [3:0] code_in = 4'd9;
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

    int seed = SEED;
    int unknown_outputs = 0;
    int powerup_unknown = 0;
    int samples = 0;

    function automatic int pick(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic sample();
        logic [4:0] outputs;
        outputs = {gain, strobe};
        samples++;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown_outputs++;
    endtask

    task automatic clocks(input int count);
        repeat (count) begin
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
        end
    endtask

    task automatic scramble();
        test_en = 1'(pick(2));
        code_in = 4'(pick(16));
    endtask

    initial begin
        // rst_n pulses while test_en already holds the clear
        #25 rst_n = 1'b0;
        #25 rst_n = 1'b1;
        #25 test_en = 1'b1;

        // code 0 from its first edge to the edge that moves on to code 1
        #1 sample();
        repeat (DWELL + 1) begin
            clocks(1);
            #1 sample();
        end
        powerup_unknown = unknown_outputs;
        test_en = 1'b0;
        #25;

        // random resets from any state
        clk = 1'(pick(2));
        scramble();
        rst_n = 1'b0;

        for (int trial = 0; trial < TRIALS; trial++) begin
            // during reset, with the clock stopped or running
            repeat (1 + pick(4)) begin
                #(1 + pick(50));
                scramble();
                if (pick(2)) begin
                    clk = 1'b0;
                    clocks(1 + pick(3));
                end
            end

            #(1 + pick(10)) rst_n = 1'b1;
            #1 sample();

            // after reset, while the inputs and clock move
            repeat (1 + pick(8)) begin
                #(1 + pick(20));
                if (pick(3) == 0) scramble();
                if (clk !== 1'b0) clk = 1'b0;
                clocks(pick(300));
                #1 sample();
            end

            // next reset, from any state
            #(1 + pick(10)) rst_n = 1'b0;
            #1;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test: %0d unknown output bits over code 0 after power-up", powerup_unknown);
        $display("reset test: %0d trials, %0d samples of 5 output bits", TRIALS, samples);
        if (unknown_outputs != 0) $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
