`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int RUN_CYCLES = 120;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [15:0] fine = 'x;
    logic [2:0]  coarse = 'x;
    logic        under = 1'bx;
    logic        over = 1'bx;
    logic [5:0]  code;
    logic        valid;
    logic        cal;
    logic [63:0] trim;
    logic        cal_done;
    logic        cal_fault;

    kawfold_logic dut (.*);

    always #5 clk = ~clk;

    logic [73:0] unknown = '0;
    int          seed = 3;

    // output bits seen as x or z, since power-up
    task automatic check(input string phase);
        logic [73:0] outputs;

        outputs = {cal_fault, cal_done, trim, cal, valid, code};
        for (int i = 0; i < 74; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i])
                    $display("unknown output bit %0d (%b) at %0t, %s", i, outputs[i], $time, phase);
                unknown[i] = 1'b1;
            end
    endtask

    task automatic random_inputs;
        {over, under, coarse, fine} = 21'($random(seed));
    endtask

    task automatic unknown_inputs;
        {over, under, coarse, fine} = 'x;
    endtask

    // checks after both edges of every cycle
    task automatic run(input int cycles, input logic random, input string phase);
        repeat (cycles) begin
            @(posedge clk);
            #1 check(phase);
            if (random)
                random_inputs();
            @(negedge clk);
            #1 check(phase);
        end
    endtask

    // release at a given time after a rising edge, then random decisions
    task automatic release_at(input realtime phase, input int cycles);
        @(posedge clk);
        #(phase) rst_n = 1'b1;
        random_inputs();
        run(2, 1'b1, "synchroniser");
        run(cycles, 1'b1, "after reset");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // held with unknown inputs
        // reset is asserted by an edge after power-up, because a level set by a declaration at time
        // zero gives the asynchronous resets no event and leaves every register unknown
        #1 rst_n = 1'b0;
        #1 check("reset held, unknown inputs");
        run(6, 1'b0, "reset held, unknown inputs");
        release_at(2.0, RUN_CYCLES);

        // held again in conversion, with unknown then random inputs
        rst_n = 1'b0;
        unknown_inputs();
        #1 check("reset in conversion, unknown inputs");
        run(4, 1'b0, "reset in conversion, unknown inputs");
        run(4, 1'b1, "reset in conversion, random inputs");
        release_at(7.5, 20);

        // a short pulse in calibration, released just before a falling edge
        #1 rst_n = 1'b0;
        unknown_inputs();
        #1 check("reset in calibration, unknown inputs");
        run(1, 1'b0, "reset in calibration, unknown inputs");
        release_at(4.5, RUN_CYCLES);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
