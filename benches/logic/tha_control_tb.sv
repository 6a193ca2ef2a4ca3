// Self-checking testbench of tha_control against a behavioural model of the wake sequence
`timescale 1ns / 1ps

module tha_control_tb;

    localparam int RANDOM_STEPS = 600;
    localparam int MAX_RISES = 40;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n = 1'b0;
    logic       wake = 1'b0;
    logic [4:0] wake_cycles = 5'd5;
    wire        en;
    wire        ready;

    int    checks = 0;
    int    failures = 0;
    int    seed = 1;
    string phase = "power-up in reset";

    tha_control dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .wake       (wake),
        .wake_cycles(wake_cycles),
        .en         (en),
        .ready      (ready)
    );

    // 100 MHz clock rising at 5 ns + k * 10 ns, which can stop at either level.
    // Inputs change only at k + 0.25 ns and outputs are compared at k + 0.5 ns, so
    // nothing races a clock edge.
    always #5 if (clock_running) clk = ~clk;

    // reference model
    // The model counts every clock rise and keeps the count at the last moment that the
    // block was asleep, so their difference is the number of gated rises since wake.
    // ready is due once that reaches wake_cycles + 3: two rises fill the synchroniser,
    // wake_cycles rises count down and one more registers ready.
    int   rises = 0;
    int   last_asleep = 0;
    int   cycles_taken = 0;
    logic model_en;
    logic model_ready;

    assign model_en = rst_n === 1'b1 && wake === 1'b1;
    assign model_ready = model_en && rises - last_asleep >= cycles_taken + 3;

    always @(posedge clk) begin
        rises = rises + 1;
        if (!model_en)
            last_asleep = rises;
        else if (rises - last_asleep <= 2)
            cycles_taken = wake_cycles;
    end

    always @(negedge model_en) last_asleep = rises;

    // comparison
    task automatic compare;
        checks++;
        if (en !== model_en || ready !== model_ready) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0.2f ns (%s): en %b ready %b, model en %b ready %b",
                         $realtime, phase, en, ready, model_en, model_ready);
        end
    endtask

    initial begin
        #0.5;
        forever begin
            compare();
            #1;
        end
    end

    // directed delay check
    task automatic expect_rises(input int expected);
        int count;
        count = 0;
        while (ready !== 1'b1 && count < MAX_RISES) begin
            @(posedge clk) #0.25;
            count++;
        end
        if (count != expected) begin
            failures++;
            $display("%s: ready after %0d clock rises, expected %0d", phase, count, expected);
        end
    endtask

    task automatic rises_later(input int count);
        repeat (count) @(posedge clk) #0.25;
    endtask

    initial begin
        #0.25;
        rises_later(3);
        rst_n = 1'b1;
        rises_later(2);

        phase = "first wake";
        wake = 1'b1;
        expect_rises(8);
        rises_later(3);

        phase = "second wake without reset";
        wake = 1'b0;
        rises_later(2);
        wake = 1'b1;
        expect_rises(8);

        // asleep for 2 ns of a low clock phase only, with no rise in between
        @(negedge clk) #0.25;
        phase = "sleep shorter than a clock period";
        wake = 1'b0;
        #2 wake = 1'b1;
        expect_rises(8);

        phase = "reset during the count";
        wake = 1'b0;
        rises_later(1);
        wake = 1'b1;
        rises_later(5);
        rst_n = 1'b0;
        rises_later(2);
        rst_n = 1'b1;
        expect_rises(8);

        phase = "wake_cycles 0";
        wake = 1'b0;
        wake_cycles = 5'd0;
        rises_later(1);
        wake = 1'b1;
        expect_rises(3);

        phase = "wake_cycles 31";
        wake = 1'b0;
        wake_cycles = 5'd31;
        rises_later(1);
        wake = 1'b1;
        expect_rises(34);

        // pulses with no rise, one rise and two rises inside; ready must stay low
        phase = "wake pulses shorter than the synchroniser";
        wake = 1'b0;
        wake_cycles = 5'd0;
        rises_later(1);
        wake = 1'b1;
        #3 wake = 1'b0;
        rises_later(2);
        wake = 1'b1;
        rises_later(1);
        wake = 1'b0;
        rises_later(2);
        wake = 1'b1;
        rises_later(2);
        wake = 1'b0;
        rises_later(2);
        phase = "wake after short pulses";
        wake = 1'b1;
        expect_rises(3);

        phase = "wake while in reset";
        wake = 1'b0;
        rst_n = 1'b0;
        wake_cycles = 5'd4;
        rises_later(1);
        wake = 1'b1;
        rises_later(6);
        rst_n = 1'b1;
        expect_rises(7);

        // en must follow wake with no clock, and ready must wait for the clock
        wake = 1'b0;
        @(negedge clk) #0.25;
        phase = "clock stopped low";
        clock_running = 1'b0;
        repeat (4) begin
            wake = 1'b1;
            #7 wake = 1'b0;
            #6;
        end
        wake = 1'b1;
        #40 clock_running = 1'b1;
        expect_rises(7);

        @(posedge clk) #0.25;
        phase = "clock stopped high";
        clock_running = 1'b0;
        repeat (4) begin
            wake = 1'b0;
            #7 wake = 1'b1;
            #6;
        end
        #40 clock_running = 1'b1;
        expect_rises(7);

        phase = "wake_cycles moved during the count";
        wake = 1'b0;
        wake_cycles = 5'd6;
        rises_later(1);
        wake = 1'b1;
        rises_later(3);
        wake_cycles = 5'd1;
        expect_rises(6);

        // random sequence from a fixed seed
        phase = "random sequence";
        repeat (RANDOM_STEPS) begin
            case ({$random(seed)} % 16)
                0, 1, 2, 3, 4, 5, 6:
                    wake = ~wake;
                7:
                    rst_n = rst_n ? ({$random(seed)} % 3 != 0) : 1'b1;
                8, 9:
                    wake_cycles = ({$random(seed)} % 4 == 0) ? {$random(seed)} % 32 : {$random(seed)} % 6;
                10:
                    clock_running = ~clock_running;
                default:
                    clock_running = 1'b1;
            endcase
            if ({$random(seed)} % 6 == 0)
                #({$random(seed)} % 300 + 1);
            else
                #({$random(seed)} % 30 + 1);
        end

        clock_running = 1'b1;
        #50;
        $display("tha_control_tb: %0d checks, failures = %0d", checks, failures);
        $display("tha_control_tb end");
        $finish;
    end

endmodule
