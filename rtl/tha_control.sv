// Wake sequencer of the track-and-hold. We drive en straight from wake, so the analog
// blocks start without waiting for a clock, and gate the clock off while wake is low, so
// no flop toggles in sleep. Once wake rises, two flops synchronise it and a counter loaded
// from wake_cycles counts the gated clock down, and ready rises when it reaches zero.
// Every flop clears at once whenever wake or rst_n is low, so a second wake without a
// reset in between waits the full count again.
`timescale 1ns / 1ps

module tha_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic [4:0] wake_cycles,
    output logic       en,
    output logic       ready
);

    logic       clear_n;
    logic       gated_clk;
    logic [1:0] sync;
    logic [4:0] count;

    assign en = wake & rst_n;

    // A continuous assignment would settle clear_n before the flops' process waits on it,
    // so a clear held from power-up would be missed in simulation. always_comb runs once
    // after every always process has started, so the flops see that edge.
    always_comb clear_n = wake & rst_n;

    // kit clock gate: its latch holds the enable through the high phase, so no runt pulse
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(en)
    );

    // synchroniser, counter and ready, all cleared while asleep
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            sync  <= 2'b00;
            count <= 5'd0;
            ready <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            if (!sync[1])
                count <= wake_cycles;
            else if (count != 5'd0)
                count <= count - 5'd1;

            ready <= sync[1] && count == 5'd0;
        end
    end

endmodule
