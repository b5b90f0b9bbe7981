`timescale 1ns / 1ps

module logic_tb;

    localparam int MAX_VECTORS = 8192;
    localparam int WATCHDOG_CYCLES = 100000;
    localparam realtime PERIOD = 10;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [15:0] fine = '0;
    logic [2:0]  coarse = '0;
    logic        under = 1'b0;
    logic        over = 1'b0;
    logic [5:0]  code;
    logic        valid;
    logic        cal;
    logic [63:0] trim;
    logic        cal_done;
    logic        cal_fault;

    kawfold_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0t: %s", $time, message);
    endtask

    // detector model
    // offsets are in tenths of a trim step. With the inputs shorted and the half unit on, a detector
    // reads 1 when trim - 7.5 exceeds its offset, and the first decision after a trim change is
    // inverted to stand for kickback
    int          tenths [0:15];
    real         offset [0:15];
    int          level = 0;
    int          bubble = -1;
    logic        window = 1'b0;
    logic        use_vector = 1'b0;
    logic [31:0] vector = '0;
    int          tag = 0;
    logic [63:0] trim_seen = {16{4'd8}};
    logic [31:0] vectors [0:MAX_VECTORS-1];
    int          vector_count = 0;

    // the over-range comparators cross at transitions -2 and 66
    function automatic logic [20:0] pattern(input int n);
        int          johnson;
        logic [15:0] bits;
        logic [2:0]  segments;

        johnson = ((n - 1) % 32 + 32) % 32;
        for (int i = 0; i < 16; i++)
            bits[i] = (johnson <= 16) ? (i < johnson) : (i >= johnson - 16);
        for (int k = 0; k < 3; k++)
            segments[k] = n >= 16 * (k + 1);
        return {n >= 66, n < -2, segments, bits};
    endfunction

    function automatic int expected_trim(input real value);
        for (int c = 0; c < 16; c++)
            if (c - 7.5 > value)
                return c;
        return 15;
    endfunction

    task automatic drive(input logic [20:0] bits);
        fine   <= bits[15:0];
        coarse <= bits[18:16];
        under  <= bits[19];
        over   <= bits[20];
    endtask

    // decisions of each rising edge
    // in window mode the true decisions stand only from 1 ns before to 1 ns after the falling edge,
    // and those of another level fill the rest of the cycle, so a capture on any other edge reads a wrong code
    always @(posedge clk) begin
        logic [15:0] decision;
        logic [20:0] levels;
        logic [20:0] decoy;

        levels = use_vector ? vector[20:0] : pattern(level);
        if (bubble >= 0)
            levels[bubble] = ~levels[bubble];
        decoy = pattern(63 - level);
        for (int i = 0; i < 16; i++)
            decision[i] = (trim[4*i +: 4] - 7.5 > offset[i]) ^ (trim[4*i +: 4] != trim_seen[4*i +: 4]);
        trim_seen = trim;

        #0.3;
        if (cal)
            drive({levels[20:16], decision});
        else if (window) begin
            drive(decoy);
            #(PERIOD / 2 - 1.3) drive(levels);
            #2 drive(decoy);
        end else
            drive(levels);
    end

    // edge counts and history
    int      falls;
    int      rises;
    int      expect_low = 0;
    int      expect_high = 0;
    logic    after_cal [0:7];
    int      low_bound [0:7];
    int      high_bound [0:7];
    int      tags [0:7];
    realtime synchronised;
    realtime done_at;
    int      vectors_compared = 0;

    always @(negedge clk) begin
        if (!rst_n)
            falls = 0;
        else
            falls++;
    end

    // the synchroniser releases the logic on the second rising edge after rst_n
    always @(posedge clk) begin
        if (!rst_n)
            rises = 0;
        else
            rises++;
        if (rises == 2)
            synchronised = $realtime;
        after_cal[rises % 8]  = cal_done;
        low_bound[rises % 8]  = expect_low;
        high_bound[rises % 8] = expect_high;
        tags[rises % 8]       = use_vector ? tag : -1;
    end

    always @(posedge cal_done)
        done_at = $realtime;

    // no unknown output
    always @(clk) begin
        #1;
        if (^{code, valid, cal, trim, cal_done, cal_fault} === 1'bx)
            fail($sformatf("unknown output code=%b valid=%b cal=%b trim=%h done=%b fault=%b", code, valid, cal, trim, cal_done, cal_fault));
    end

    // reset values
    task automatic check_reset_state;
        if (cal !== 1'b0 || trim !== {16{4'd8}} || cal_done !== 1'b0 || cal_fault !== 1'b0 ||
            valid !== 1'b0 || code !== 6'd0)
            fail($sformatf("reset state cal=%b trim=%h done=%b fault=%b valid=%b code=%0d",
                           cal, trim, cal_done, cal_fault, valid, code));
    endtask

    // one calibration
    task automatic calibrate(input string name);
        int   expected [0:15];
        int   longest;
        logic fault;
        real  cycles;

        foreach (tenths[i])
            offset[i] = tenths[i] / 10.0;
        longest = 0;
        fault = 1'b0;
        for (int i = 0; i < 16; i++) begin
            expected[i] = expected_trim(offset[i]);
            if (expected[i] > longest)
                longest = expected[i];
            if (offset[i] + 7.5 < 0 || offset[i] + 7.5 >= 15)
                fault = 1'b1;
        end

        rst_n = 1'b0;
        #1 check_reset_state();
        #22 check_reset_state();
        @(negedge clk);
        #2 rst_n = 1'b1;
        done_at = -1;
        @(posedge clk);
        #1 check_reset_state();

        // checked at every falling edge from reset release, since cal and trims change on falling
        // edge 2 and the search ends on edge 10 + 2 x code
        while (falls < 10 + 2 * longest + 4) begin
            @(negedge clk);
            #1;
            if (cal !== (falls >= 2 && falls < 10 + 2 * longest))
                fail($sformatf("%s: cal=%b at falling edge %0d", name, cal, falls));
            if (cal_done !== (falls >= 10 + 2 * longest))
                fail($sformatf("%s: cal_done=%b at falling edge %0d", name, cal_done, falls));
            if (falls < 2 && trim !== {16{4'd8}})
                fail($sformatf("%s: trim %h before cal at falling edge %0d", name, trim, falls));
            if (falls >= 2 && falls < 10 && trim !== '0)
                fail($sformatf("%s: trim %h while settling at falling edge %0d", name, trim, falls));
            if (falls >= 10 && falls < 10 + 2 * longest)
                for (int i = 0; i < 16; i++) begin
                    int step;
                    step = (falls - 10) / 2 + 1;
                    if (trim[4*i +: 4] !== (expected[i] < step ? expected[i] : step))
                        fail($sformatf("%s: detector %0d trim %0d at falling edge %0d", name, i, trim[4*i +: 4], falls));
                end
        end

        for (int i = 0; i < 16; i++)
            if (trim[4*i +: 4] !== expected[i])
                fail($sformatf("%s: detector %0d froze at %0d, expected %0d", name, i, trim[4*i +: 4], expected[i]));
        if (cal_fault !== fault)
            fail($sformatf("%s: cal_fault=%b, expected %b", name, cal_fault, fault));

        // calibration time
        cycles = (done_at - synchronised) / PERIOD;
        if (cal_done !== 1'b1 || done_at < synchronised)
            fail($sformatf("%s: cal_done did not rise", name));
        else if (cycles > 44)
            fail($sformatf("%s: cal_done %.1f cycles after the synchronised reset", name, cycles));
        $display("%s: longest code %0d, cal_done %.1f cycles after the synchronised reset, cal_fault %b",
                 name, longest, cycles, cal_fault);
    endtask

    // code follows exactly three rising edges after its decision, valid only after cal_done
    always @(posedge clk) begin
        int decided;

        #1;
        decided = (rises + 5) % 8;
        if (rst_n && rises > 3) begin
            if (valid !== after_cal[decided])
                fail($sformatf("valid=%b at rising edge %0d", valid, rises));
            if (after_cal[decided] && (code < low_bound[decided] || code > high_bound[decided])) begin
                if (tags[decided] >= 0)
                    fail($sformatf("encoder vector %0d (%h): code %0d, expected %0d", tags[decided],
                                   vectors[tags[decided]], code, low_bound[decided]));
                else
                    fail($sformatf("code %0d, expected %0d to %0d", code, low_bound[decided], high_bound[decided]));
            end
            if (after_cal[decided] && tags[decided] >= 0)
                vectors_compared++;
        end
    end

    // one level per rising edge
    task automatic convert(input int n, input int bubble_bit, input int low, input int high);
        @(posedge clk);
        #2;
        use_vector  = 1'b0;
        level       = n;
        bubble      = bubble_bit;
        expect_low  = low;
        expect_high = high;
    endtask

    function automatic int clamp(input int n);
        return n < 0 ? 0 : n > 63 ? 63 : n;
    endfunction

    // encoder vectors from the python encoder
    task automatic load_vectors;
        string path;

        if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("count=%d", vector_count)) begin
            fail("no encoder vectors given (+vectors=FILE +count=N)");
            vector_count = 0;
        end else if (vector_count < 1 || vector_count > MAX_VECTORS) begin
            fail($sformatf("%0d encoder vectors, outside 1 to %0d", vector_count, MAX_VECTORS));
            vector_count = 0;
        end else begin
            $readmemh(path, vectors, 0, vector_count - 1);
            for (int i = 0; i < vector_count; i++)
                if (^vectors[i] === 1'bx) begin
                    fail($sformatf("encoder vector %0d unreadable", i));
                    vector_count = i;
                    break;
                end
        end
    endtask

    task automatic apply_vector(input int i);
        @(posedge clk);
        #2;
        use_vector  = 1'b1;
        vector      = vectors[i];
        tag         = i;
        bubble      = -1;
        expect_low  = vectors[i][29:24];
        expect_high = vectors[i][29:24];
    endtask

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        fail("the bench did not finish within its cycle limit");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        int seed;
        int expected_vectors;

        seed = 7;
        $timeformat(-9, 1, " ns", 0);
        load_vectors();
        expected_vectors = vector_count;

        foreach (offset[i])
            offset[i] = 0.0;
        #1;

        // both signs, codes 1 and 15 without fault
        tenths = '{-72, -55, -44, -31, -26, -14, -9, -3, 4, 8, 16, 22, 39, 47, 58, 66};
        calibrate("both signs");

        tenths = '{-3, 1, -2, 3, 2, -1, 4, -4, 0, 3, -3, 1, -2, 2, -1, 1};
        calibrate("early finish");

        // one detector past each end, the others inside
        tenths = '{-20, -10, 0, 10, 200, 20, -30, 15, -5, 5, -15, 25, -25, 2, -2, 30};
        calibrate("never toggles");

        tenths = '{-200, -20, -10, 0, 10, 20, -30, 15, -5, 5, -15, 25, -25, 2, -2, 30};
        calibrate("far side at code 0");

        tenths = '{-79, -20, -10, 0, 10, 20, -30, 15, -5, 5, -15, 25, -25, 2, -2, 30};
        calibrate("just below code 0");

        tenths = '{-20, -10, 0, 10, 76, 20, -30, 15, -5, 5, -15, 25, -25, 2, -2, 30};
        calibrate("just above code 15");

        tenths = '{-90, -74, -62, -45, -33, -17, -6, -2, 2, 7, 19, 34, 51, 63, 72, 81};
        calibrate("both ends exceeded");

        // every code plus both ends, up and down
        for (int n = -4; n <= 68; n++)
            convert(n, -1, clamp(n), clamp(n));
        for (int n = 68; n >= -4; n--)
            convert(n, -1, clamp(n), clamp(n));

        // up to twice full scale, where the fine bits wrap
        for (int n = -70; n <= 134; n += 3)
            convert(n, -1, clamp(n), clamp(n));

        // single bubble where the next detector fires early
        for (int n = -2; n <= 61; n++)
            convert(n, ((n % 16) + 16) % 16, clamp(n), clamp(n + 2));

        // falling-edge capture
        window = 1'b1;
        for (int n = -4; n <= 68; n++)
            convert(n, -1, clamp(n), clamp(n));
        convert(0, -1, 0, 0);
        window = 1'b0;

        // random levels with a fixed seed
        for (int r = 0; r < 400; r++) begin
            int n;
            n = $urandom(seed) % 72 - 4;
            seed++;
            convert(n, -1, clamp(n), clamp(n));
        end

        // encoder against the python encoder
        for (int i = 0; i < vector_count; i++)
            apply_vector(i);
        repeat (4) convert(0, -1, 0, 0);
        if (vectors_compared != expected_vectors)
            fail($sformatf("%0d of %0d encoder vectors compared", vectors_compared, expected_vectors));
        $display("encoder vectors compared: %0d", vectors_compared);

        // reset in the middle of conversion
        for (int n = 0; n <= 20; n++)
            convert(n, -1, n, n);
        #1 rst_n = 1'b0;
        #1 check_reset_state();
        tenths = '{-72, -55, -44, -31, -26, -14, -9, -3, 4, 8, 16, 22, 39, 47, 58, 66};
        calibrate("after a reset in conversion");
        for (int n = 0; n <= 63; n++)
            convert(n, -1, n, n);
        repeat (4) convert(0, -1, 0, 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
