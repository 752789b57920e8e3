// Self-checking testbench of the conversion counter (Icarus, -g2012)
`timescale 1ns / 1ps

module control_tb;

    localparam int MAX_CYCLES = 400000;
    localparam int RANDOM_CONVERSIONS = 12;
    localparam int SHOWN = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bs = 1'b0;
    logic [1:0]  length = 2'd3;
    logic        rst;
    logic        chop;
    logic [13:0] code;
    logic        done;

    control dut (.*);

    // Reference: a conversion is the reset cycle and N decisions, counted by
    // rising edges since the reset cycle began. Decision k is registered on edge k,
    // the preset one on edge 1, and edge N + 1 ends the conversion.
    bit          held;
    int          edges;
    int          size;
    int          registered;
    int          total;
    logic        expect_rst;
    logic        expect_chop;
    logic [13:0] expect_code;
    logic        expect_done;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int cycles = 0;
    int conversions = 0;
    bit armed = 1'b0;
    int seed;
    int seeds[3] = '{1, 2, 3};

    function automatic int decisions(input logic [1:0] setting);
        case (setting)
            2'd0: return 8192;
            2'd1: return 2048;
            2'd2: return 512;
            default: return 128;
        endcase
    endfunction

    function automatic int pick(input int count);
        return ($random(seed) & 32'h7fff_ffff) % count;
    endfunction

    task automatic model_reset();
        held = 1'b1;
        edges = 0;
        registered = 0;
        total = 0;
        expect_rst = 1'b1;
        expect_chop = 1'b0;
        expect_code = '0;
        expect_done = 1'b0;
    endtask

    task automatic model_rise(input bit decision);
        if (held)
            return;
        expect_done = 1'b0;
        if (edges == 0)
            size = decisions(length);
        edges++;
        if (edges <= size) begin
            registered++;
            total += decision;
        end else begin
            expect_code = 14'(total);
            expect_done = 1'b1;
            conversions++;
            edges = 0;
            registered = 0;
            total = 0;
        end
        expect_rst = edges == 0;
    endtask

    // CHOP is high once half the packets are delivered, until the reset cycle's falling edge
    task automatic model_fall();
        if (held)
            return;
        expect_chop = edges != 0 && registered >= size / 2;
    endtask

    task automatic compare(input string name, input logic seen, input logic expected, input string where);
        if ($isunknown(seen))
            unknown_outputs++;
        if (seen !== expected) begin
            failures++;
            if (failures <= SHOWN)
                $display("%0.0f ns, %s: %s is %b, expected %b (edge %0d of %0d)",
                         $realtime, where, name, seen, expected, edges, size);
        end
    endtask

    task automatic check(input string where);
        if (!armed)
            return;
        checks++;
        compare("RST", rst, expect_rst, where);
        compare("CHOP", chop, expect_chop, where);
        compare("DONE", done, expect_done, where);
        if ($isunknown(code))
            unknown_outputs++;
        if (code !== expect_code) begin
            failures++;
            if (failures <= SHOWN)
                $display("%0.0f ns, %s: CODE is %0d, expected %0d", $realtime, where, code, expect_code);
        end
    endtask

    // One 1 us clock cycle from the low phase: BS settles, rising edge, falling edge.
    // Reset may be asserted 100 ns into either phase, and is released only in the low phase.
    typedef enum {KEEP, ASSERT_HIGH, ASSERT_LOW, RELEASE} action_t;

    task automatic cycle(input bit decision, input action_t action = KEEP);
        if (++cycles > MAX_CYCLES)
            $fatal(1, "control_tb: no end after %0d clock cycles", MAX_CYCLES);
        bs = decision;
        #250 clk = 1'b1;
        model_rise(decision);
        #100;
        if (action == ASSERT_HIGH) begin
            rst_n = 1'b0;
            model_reset();
            #1 check("reset in the high phase");
        end
        #150 check("after the rising edge");
        #250 clk = 1'b0;
        model_fall();
        #100;
        if (action == ASSERT_LOW) begin
            rst_n = 1'b0;
            model_reset();
            #1 check("reset in the low phase");
        end else if (action == RELEASE) begin
            rst_n = 1'b1;
            held = 1'b0;
            #1 check("reset released");
        end
        #150 check("after the falling edge");
    endtask

    task automatic reset(input action_t when, input int cycles_held, input logic [1:0] setting);
        cycle(1'b0, when);
        length = setting;
        repeat (cycles_held) cycle(1'b0);
        cycle(1'b1, RELEASE);
    endtask

    // Pattern kinds for a whole conversion
    typedef enum {ALL_ONES, PRESET_ONLY, PRESET_AND_LAST, FIRST_HALF, ALTERNATE, RANDOM} pattern_t;

    function automatic bit decision_of(input pattern_t pattern, input int index, input int count,
                                       input int density);
        case (pattern)
            ALL_ONES:        return 1'b1;
            PRESET_ONLY:     return index == 1;
            PRESET_AND_LAST: return index == 1 || index == count;
            FIRST_HALF:      return index <= count / 2;
            ALTERNATE:       return index % 2;
            default:         return index == 1 || pick(1000) < density;
        endcase
    endfunction

    // One conversion, from the edge that ends its reset cycle to the edge that raises DONE.
    // Every pattern starts with the latch's preset one. A stop ends it early with a reset.
    task automatic convert(input logic [1:0] setting, input pattern_t pattern, input int density = 500,
                           input int stop_after = -1, input action_t stop = KEEP);
        int count = decisions(setting);
        if (edges != 0)
            $fatal(1, "control_tb: a conversion must start in its reset cycle");
        length = setting;
        for (int index = 1; index <= count; index++) begin
            if (index == stop_after) begin
                cycle(decision_of(pattern, index, count, density), stop);
                return;
            end
            cycle(decision_of(pattern, index, count, density));
        end
        cycle(1'b0, action_t'(stop_after == count + 1 ? stop : KEEP));
    endtask

    initial begin
        #(1000.0 * (MAX_CYCLES + 10));
        $fatal(1, "control_tb: time-out");
    end

    initial begin
        // outputs are unknown until the first reset
        #10 rst_n = 1'b0;
        armed = 1'b1;
        model_reset();
        #1 check("first reset");
        repeat (2) cycle(1'b0);
        cycle(1'b1, RELEASE);

        // every length, back to back
        for (int setting = 3; setting >= 0; setting--) begin
            convert(2'(setting), ALL_ONES);
            convert(2'(setting), PRESET_ONLY);
            convert(2'(setting), PRESET_AND_LAST);
            convert(2'(setting), FIRST_HALF);
            convert(2'(setting), ALTERNATE);
        end

        // asynchronous reset at chosen points of a conversion, then a whole one
        for (int setting = 3; setting >= 0; setting--) begin
            int count;
            int stops[6];
            count = decisions(2'(setting));
            stops = '{2, count / 2 - 1, count / 2, count / 2 + 1, count, count + 1};
            foreach (stops[i]) begin
                convert(2'(setting), ALL_ONES, 500, stops[i], action_t'(i % 2 ? ASSERT_HIGH : ASSERT_LOW));
                reset(KEEP, i % 2, 2'(setting));
                convert(2'(setting), PRESET_AND_LAST);
            end
        end

        // reset just after a reset cycle, released with another length
        convert(2'd3, ALL_ONES);
        reset(ASSERT_HIGH, 1, 2'd2);
        convert(2'd2, FIRST_HALF);
        convert(2'd3, ALL_ONES);
        reset(ASSERT_LOW, 0, 2'd3);
        convert(2'd3, ALTERNATE);

        // seeded random decisions, lengths and reset points
        foreach (seeds[s]) begin
            seed = seeds[s];
            for (int run = 0; run < RANDOM_CONVERSIONS; run++) begin
                logic [1:0] setting;
                int density;
                setting = 2'(pick(4));
                density = pick(1001);
                if (pick(6) == 0) begin
                    convert(setting, RANDOM, density, 1 + pick(decisions(setting) + 1),
                            action_t'(pick(2) ? ASSERT_HIGH : ASSERT_LOW));
                    reset(KEEP, pick(3), setting);
                end
                convert(setting, RANDOM, density);
            end
        end

        $display("control_tb: %0d checks over %0d conversions and %0d clock cycles", checks, conversions, cycles);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
