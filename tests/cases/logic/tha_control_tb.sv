// Stand-in testbench with a known count, for the tests of measure.logic
`timescale 1ns / 1ps

module tha_control_tb;
    initial begin
        #10;
        $display("mismatch at 5.50 ns (case): en 1 ready 1, model en 1 ready 0");
        $display("tha_control_tb: 40 checks, failures = 7");
        $display("tha_control_tb end");
        $finish;
    end
endmodule
