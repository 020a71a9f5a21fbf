`timescale 1ns / 1ps

module sequencer #(
    parameter int DWELL = 128,
    parameter int SETTLE = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [3:0] code_in,
    output logic [3:0] gain,
    output logic       strobe
);

    localparam int COUNT_WIDTH = $clog2(DWELL);

    // the first edge after a clear only sets running, because test_en rises between edges and
    // code 0 would otherwise get less than SETTLE whole clocks before its strobe. running is then
    // the only flop whose input differs from its clear value when the clear is released.
    logic running;
    logic [3:0] code;
    logic [COUNT_WIDTH-1:0] count;
    logic done;
    logic window;

    logic last_count;
    logic [COUNT_WIDTH-1:0] count_next;
    logic done_next;

    assign last_count = (count == COUNT_WIDTH'(DWELL - 1));
    assign done_next = done | (last_count & (code == 4'd15));
    assign count_next = (!running || done || last_count) ? '0 : count + 1'b1;

    // test_en low clears the sweep without a clock, because the tester clock is absent in the
    // patch and a restart must begin at code 0. Each clear has its own edge, so an rst_n pulse
    // while test_en is low still clears the state in simulation. Yosys's own reader maps the two
    // onto one flop clear through an and2, while read_slang rejects a second asynchronous load.
    always_ff @(posedge clk or negedge rst_n or negedge test_en) begin
        if (!rst_n) begin
            {running, code, count, done, window} <= '0;
        end else if (!test_en) begin
            {running, code, count, done, window} <= '0;
        end else begin
            running <= 1'b1;
            if (last_count && !done && code != 4'd15)
                code <= code + 4'd1;
            count <= count_next;
            done <= done_next;
            window <= !done_next && (count_next >= COUNT_WIDTH'(SETTLE));
        end
    end

    // outputs
    assign gain = test_en ? code : code_in;
    assign strobe = test_en & window;

endmodule
