// Reset test of tha_control: en and ready must be known from power-up on
`timescale 1ns / 1ps

module tha_control_reset_tb;

    localparam int BLOCKS = 4;

    // Every input holds a defined level from time zero, with no event at power-up.
    // Blocks 0 and 1 power up with wake low, 2 and 3 with wake high. Blocks 0 and 2
    // see a running clock, 1 starts it later from low and 3 from high.
    logic              clock = 1'b0;
    logic              clock_later = 1'b0;
    logic [BLOCKS-1:0] rst_n = '0;
    logic [BLOCKS-1:0] wake = 4'b1100;
    logic [4:0]        wake_cycles = 5'd5;
    wire  [BLOCKS-1:0] clk;
    wire  [BLOCKS-1:0] en;
    wire  [BLOCKS-1:0] ready;

    int unknown_outputs = 0;
    int samples = 0;
    int ready_seen = 0;

    always #5 clock = ~clock;

    assign clk[0] = clock;
    assign clk[1] = clock_later & clock;
    assign clk[2] = clock;
    assign clk[3] = clock_later ? clock : 1'b1;

    for (genvar i = 0; i < BLOCKS; i++) begin : block
        tha_control dut (
            .clk        (clk[i]),
            .rst_n      (rst_n[i]),
            .wake       (wake[i]),
            .wake_cycles(wake_cycles),
            .en         (en[i]),
            .ready      (ready[i])
        );
    end

    // sample between events
    initial begin
        #0.5;
        forever begin
            for (int i = 0; i < BLOCKS; i++) begin
                samples++;
                if ($isunknown(en[i])) begin
                    unknown_outputs++;
                    $display("block %0d: en is %b at %0.2f ns", i, en[i], $realtime);
                end
                if ($isunknown(ready[i])) begin
                    unknown_outputs++;
                    $display("block %0d: ready is %b at %0.2f ns", i, ready[i], $realtime);
                end
            end
            #1;
        end
    end

    initial begin
        #60.25 clock_later = 1'b1;
        #40 rst_n = '1;
        #40 wake = '1;
        #200;
        for (int i = 0; i < BLOCKS; i++)
            ready_seen += ready[i];
        wake[0] = 1'b0;
        rst_n[2] = 1'b0;
        #40;
        $display("tha_control_reset_tb: %0d samples, ready high in %0d of %0d blocks",
                 samples, ready_seen, BLOCKS);
        $display("tha_control_reset_tb: unknown_outputs = %0d", unknown_outputs);
        $display("tha_control_reset_tb end");
        $finish;
    end

endmodule
