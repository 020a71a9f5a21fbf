`timescale 1ns / 1ps

// the 50 MHz tester clock is made here rather than in spice, because ngspice replays an input
// edge into icarus after a rejected timestep, and the sequencer then counts that clock twice
// code_in is held at 15 so that the gate starts at vss and code 0 is the largest step of the sweep
module test_sweep_driver (
    input  logic       rst_n,
    input  logic       test_en,
    output logic [3:0] gain,
    output logic       strobe
);
    logic clk = 1'b0;

    always #10 clk = ~clk;

    sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .code_in (4'd15),
        .gain    (gain),
        .strobe  (strobe)
    );
endmodule
