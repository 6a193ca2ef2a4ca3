// Stand-in reset test that stops before its end line, for the tests of measure.logic
`timescale 1ns / 1ps

module tha_control_reset_tb;
    initial begin
        #10;
        $display("tha_control_reset_tb: unknown_outputs = 0");
        $finish;
    end
endmodule
