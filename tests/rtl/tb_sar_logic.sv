`timescale 1ns / 1ps

// decides at the falling edge on the plates as they stood before it, like the latch
module tb_comparator (
    input  logic       clk,
    input  int         input_half_lsb,
    input  logic [8:0] dp,
    input  logic [8:0] dn,
    output logic       comp
);
    always @(negedge clk) begin : decide
        int difference;
        difference = input_half_lsb;
        for (int k = 0; k < 9; k++)
            difference += (int'(dn[k]) - int'(dp[k])) * (2 << k);
        #5 comp = difference > 0;
    end
endmodule

module tb_sar_logic;

    localparam real PERIOD = 1000.0 / 1.2;
    localparam real HALF   = PERIOD / 2.0;
    localparam real SETTLE = 200.0;

    logic clk = 1'b0;
    always #(HALF) clk = !clk;

    real edge_time = 0.0;
    always @(posedge clk) edge_time = $realtime;

    // converter under test
    logic       rst_n = 1'b1, start = 1'b0, test_mode = 1'b0, code_sdi = 1'b0, code_load = 1'b0;
    logic       comp, track, done, comp_out;
    logic [8:0] dp, dn;
    logic [9:0] code;
    int         input_half_lsb = 1;

    sar_logic dut (.*);

    tb_comparator comparator (.clk, .input_half_lsb, .dp, .dn, .comp);

    int failures = 0;
    int reset_unknowns = 0;
    int checked = 0;

    task automatic check(input bit ok, input string what);
        checked++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("fail at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic int weight(input logic [8:0] plates);
        int sum = 0;
        for (int k = 0; k < 9; k++)
            if (plates[k])
                sum += 1 << k;
        return sum;
    endfunction

    // outputs known from the first reset on
    bit watching = 1'b0;

    always @(clk) begin
        #1;
        if (watching)
            check(!$isunknown({track, dp, dn, code, done, comp_out}), "unknown output");
        if (watching && !rst_n)
            check(!track && dp == 9'd0 && dn == 9'd0 && !done, "switches or strobe active in reset");
    end

    // the forced code must reach the plates half a clock after the switches open
    real open_time = 0.0, plates_time = 0.0;
    always @(negedge track) open_time = $realtime;
    always @(dp or dn) plates_time = $realtime;

    real done_times[$];
    always @(posedge done) done_times.push_back($realtime);

    task automatic high_phase();
        @(posedge clk);
        #(SETTLE);
    endtask

    task automatic low_phase();
        @(negedge clk);
        #(SETTLE);
    endtask

    task automatic expect_state(input string where, input bit track_expected,
                                input logic [8:0] dp_expected, input logic [8:0] dn_expected,
                                input bit done_expected);
        check(track === track_expected,
              $sformatf("%s: track %b, expected %b", where, track, track_expected));
        check(dp === dp_expected && dn === dn_expected,
              $sformatf("%s: dp %b dn %b, expected %b %b", where, dp, dn, dp_expected, dn_expected));
        check(done === done_expected,
              $sformatf("%s: done %b, expected %b", where, done, done_expected));
    endtask

    task automatic expect_idle(input int clocks);
        for (int clock = 0; clock < clocks; clock++) begin
            high_phase();
            expect_state($sformatf("idle clock %0d", clock), 1'b0, 9'd0, 9'd0, 1'b0);
            low_phase();
            expect_state($sformatf("idle clock %0d low", clock), 1'b0, 9'd0, 9'd0, 1'b0);
        end
    endtask

    // done and comp_out expected in the coming clock 0 when a test frame ran straight into it
    bit         frame_done_next = 1'b0;
    logic       frame_decision_next = 1'b0;
    logic [9:0] last_code = 10'd0;

    task automatic expect_clock0_strobe(input string where);
        check(done === frame_done_next, $sformatf("%s: done %b in clock 0", where, done));
        if (frame_done_next)
            check(comp_out === frame_decision_next,
                  $sformatf("%s: comp_out %b after the frame, expected %b", where, comp_out,
                            frame_decision_next));
    endtask

    // Call within the clock before clock 0. Drives start and test_mode for the sampling
    // edge of clock 11, and disturbs the ports mid-conversion when asked.
    task automatic check_conversion(input int value, input bit next_start, input bit next_test,
                                    input bit disturb);
        logic [9:0] bits;
        logic [8:0] dp_expected, dn_expected;
        string      where;

        bits = 10'(value);
        input_half_lsb = 2 * (value - 512) + 1;
        start = 1'b0;
        test_mode = !test_mode;

        for (int clock = 0; clock < 12; clock++) begin
            dp_expected = 9'd0;
            dn_expected = 9'd0;
            if (clock >= 2 && clock <= 10)
                for (int j = 10 - clock; j < 9; j++) begin
                    dp_expected[j] = bits[j + 1];
                    dn_expected[j] = !bits[j + 1];
                end
            where = $sformatf("code %0d clock %0d", value, clock);

            high_phase();
            if (clock == 0) begin
                check(track === 1'b1 && dp === 9'd0 && dn === 9'd0,
                      $sformatf("%s: track %b dp %b dn %b", where, track, dp, dn));
                expect_clock0_strobe(where);
                frame_done_next = 1'b0;
            end else if (clock < 11) begin
                expect_state(where, 1'b0, dp_expected, dn_expected, 1'b0);
                check(code === last_code, $sformatf("%s: code changed mid-conversion", where));
            end else begin
                expect_state(where, next_start, 9'd0, 9'd0, 1'b1);
                check(code === bits, $sformatf("%s: code %0d", where, code));
                check(comp_out === 1'b0, $sformatf("%s: comp_out %b in normal mode", where, comp_out));
            end

            low_phase();
            if (clock == 0)
                check(track === 1'b1 && dp === 9'd0 && dn === 9'd0, {where, " low: not tracking"});
            else
                expect_state({where, " low"}, clock == 11 ? next_start : 1'b0, dp_expected,
                             dn_expected, clock == 11);

            if (disturb && clock >= 1 && clock <= 9) begin
                code_load = clock[0];
                code_sdi  = clock[1];
                test_mode = !clock[0];
                start     = clock >= 2;
            end
            if (clock == 10) begin
                code_load = 1'b0;
                start     = next_start;
                test_mode = next_test;
            end
        end
        last_code = bits;
    endtask

    // Call within the clock before clock 0, with the forced code already loaded.
    task automatic check_frame(input logic [17:0] forced, input int half_lsb,
                               input bit next_start, input bit next_test, input bit disturb);
        logic [8:0] forced_p, forced_n;
        logic       decision;
        real        opened;

        forced_p = forced[17:9];
        forced_n = forced[8:0];
        decision = half_lsb + 2 * (weight(forced_n) - weight(forced_p)) > 0;
        input_half_lsb = half_lsb;
        start = 1'b0;
        test_mode = !test_mode;

        high_phase();
        check(track === 1'b1 && dp === 9'd0 && dn === 9'd0, "frame clock 0: not tracking");
        expect_clock0_strobe("frame clock 0");
        frame_done_next = 1'b0;
        if (disturb) begin
            code_load = 1'b1;
            code_sdi  = 1'b1;
            test_mode = 1'b0;
            start     = 1'b1;
        end
        low_phase();
        check(track === 1'b1 && dp === 9'd0 && dn === 9'd0, "frame clock 0 low: not tracking");
        if (disturb) begin
            code_sdi  = 1'b0;
            test_mode = 1'b1;
        end

        high_phase();
        opened = edge_time;
        expect_state("frame clock 1", 1'b0, 9'd0, 9'd0, 1'b0);
        check(open_time == opened, "frame clock 1: switches did not open at the rising edge");
        if (disturb) begin
            code_sdi  = 1'b1;
            test_mode = 1'b0;
            start     = 1'b0;
        end
        low_phase();
        expect_state("frame clock 1 low", 1'b0, forced_p, forced_n, 1'b0);
        if (forced != 18'd0)
            check(plates_time - open_time > HALF - 0.001 && plates_time - open_time < HALF + 0.001,
                  $sformatf("forced code %0.3f ns after the switches opened", plates_time - open_time));
        start     = next_start;
        test_mode = next_test;
        if (disturb)
            code_sdi = 1'b0;

        high_phase();
        expect_state("frame clock 2", 1'b0, forced_p, forced_n, 1'b0);
        if (disturb) begin
            start     = !next_start;
            test_mode = !next_test;
            code_sdi  = 1'b1;
        end
        low_phase();
        expect_state("frame clock 2 low", 1'b0, forced_p, forced_n, 1'b0);
        if (disturb) begin
            code_load = 1'b0;
            start     = next_start;
            test_mode = next_test;
        end

        if (next_start) begin
            frame_done_next     = 1'b1;
            frame_decision_next = decision;
            return;
        end

        high_phase();
        expect_state("after frame", 1'b0, 9'd0, 9'd0, 1'b1);
        check(comp_out === decision, $sformatf("after frame: comp_out %b, expected %b", comp_out, decision));
        check(code === last_code, "after frame: code changed");
        start = 1'b0;
        low_phase();
        expect_state("after frame low", 1'b0, 9'd0, 9'd0, 1'b1);
    endtask

    // first bit sent lands in dp[8], the last in dn[0]
    task automatic load_code(input logic [17:0] forced, input bit mode);
        test_mode = mode;
        for (int index = 17; index >= 0; index--) begin
            code_load = 1'b1;
            code_sdi  = forced[index];
            high_phase();
            check(!track && dp === 9'd0 && dn === 9'd0, "plates moved while loading");
        end
        code_load = 1'b0;
        code_sdi  = 1'b0;
    endtask

    // raise start from idle and check the clock in which it is taken, then flip test_mode,
    // which must be ignored once sampled
    task automatic begin_from_idle(input bit mode);
        start     = 1'b1;
        test_mode = mode;
        high_phase();
        expect_state("clock after start", 1'b0, 9'd0, 9'd0, 1'b0);
        test_mode = !mode;
    endtask

    task automatic check_period(input int first, input int count, input int clocks, input string what);
        for (int index = first + 1; index < first + count; index++)
            check(done_times[index] - done_times[index - 1] > clocks * PERIOD - 0.01 &&
                  done_times[index] - done_times[index - 1] < clocks * PERIOD + 0.01,
                  $sformatf("%s: done after %0.1f ns", what, done_times[index] - done_times[index - 1]));
    endtask

    int seed = 20250;

    task automatic main_sequence();
        int first, value;
        logic [17:0] forced;

        // reset and idle
        #1 rst_n = 1'b0;
        watching = 1'b1;
        repeat (4) high_phase();
        rst_n = 1'b1;
        expect_idle(4);

        // single conversions
        for (int index = 0; index < 10; index++) begin
            case (index)
                0: value = 0;
                1: value = 1023;
                2: value = 512;
                3: value = 511;
                default: value = $unsigned($random(seed)) % 1024;
            endcase
            begin_from_idle(1'b0);
            check_conversion(value, 1'b0, 1'b0, 1'b0);
            expect_idle(index % 3);
        end

        // back to back, 12 clocks apart
        begin_from_idle(1'b0);
        first = done_times.size();
        for (int index = 0; index < 4; index++)
            check_conversion($unsigned($random(seed)) % 1024, index < 3, 1'b0, 1'b0);
        check_period(first, 4, 12, "conversions back to back");
        expect_idle(2);

        // code loaded with test_mode low, then test_mode and start raised together
        forced = {9'b100000000, 9'b000000000};
        load_code(forced, 1'b0);
        expect_idle(1);
        begin_from_idle(1'b1);
        check_frame(forced, 2 * 100 + 1, 1'b0, 1'b0, 1'b0);
        expect_idle(1);

        // frames back to back, 3 clocks apart, decisions on both sides
        forced = {9'b000100000, 9'b000000001};
        load_code(forced, 1'b1);
        first = done_times.size();
        begin_from_idle(1'b1);
        check_frame(forced, 2 * 20 + 1, 1'b1, 1'b1, 1'b0);
        check_frame(forced, 2 * 40 + 1, 1'b1, 1'b1, 1'b0);
        check_frame(forced, -2 * 20 - 1, 1'b1, 1'b1, 1'b0);
        check_frame(forced, 2 * 30 + 1, 1'b0, 1'b0, 1'b0);
        check_period(first, 4, 3, "frames back to back");
        expect_idle(1);

        // ports toggled mid-frame and mid-conversion leave the frame and the code alone
        forced = {9'b010101010, 9'b101010101};
        load_code(forced, 1'b0);
        begin_from_idle(1'b1);
        check_frame(forced, 2 * 5 + 1, 1'b0, 1'b0, 1'b1);
        begin_from_idle(1'b1);
        check_frame(forced, -2 * 5 - 1, 1'b0, 1'b0, 1'b0);
        begin_from_idle(1'b0);
        check_conversion(700, 1'b0, 1'b0, 1'b1);
        begin_from_idle(1'b1);
        check_frame(forced, 1, 1'b0, 1'b0, 1'b0);
        expect_idle(1);

        // frame into conversion and conversion into frame
        forced = {9'b000000000, 9'b000000100};
        load_code(forced, 1'b0);
        begin_from_idle(1'b1);
        check_frame(forced, 2 * 3 + 1, 1'b1, 1'b0, 1'b0);
        check_conversion(300, 1'b1, 1'b1, 1'b0);
        check_frame(forced, -2 * 3 - 1, 1'b1, 1'b0, 1'b0);
        check_conversion(900, 1'b0, 1'b0, 1'b0);
        expect_idle(2);

        // reset during a conversion opens the switches at once
        begin_from_idle(1'b0);
        input_half_lsb = 2 * 600 - 1023;
        start = 1'b0;
        repeat (5) high_phase();
        rst_n = 1'b0;
        #1;
        expect_state("reset mid-conversion", 1'b0, 9'd0, 9'd0, 1'b0);
        check(code === 10'd0 && comp_out === 1'b0, "reset mid-conversion: code or comp_out kept");
        last_code = 10'd0;
        repeat (2) high_phase();

        // the synchroniser holds start off for two rising edges after release
        rst_n = 1'b1;
        start = 1'b1;
        repeat (2) begin
            high_phase();
            expect_state("synchroniser", 1'b0, 9'd0, 9'd0, 1'b0);
        end
        begin_from_idle(1'b0);
        check_conversion(257, 1'b0, 1'b0, 1'b0);
        expect_idle(2);
    endtask

    // own converter for the reset test, its inputs unknown until reset has been asserted
    logic       reset_rst_n, reset_start, reset_test_mode, reset_sdi, reset_load, reset_comp;
    logic       reset_track, reset_done, reset_comp_out;
    logic [8:0] reset_dp, reset_dn;
    logic [9:0] reset_code;
    int         reset_half_lsb = 2 * 77 - 1023;
    bit         reset_watching = 1'b0;

    sar_logic reset_dut (
        .clk, .rst_n(reset_rst_n), .start(reset_start), .test_mode(reset_test_mode),
        .code_sdi(reset_sdi), .code_load(reset_load), .comp(reset_comp), .track(reset_track),
        .dp(reset_dp), .dn(reset_dn), .code(reset_code), .done(reset_done), .comp_out(reset_comp_out)
    );

    tb_comparator reset_comparator (.clk, .input_half_lsb(reset_half_lsb), .dp(reset_dp),
                                    .dn(reset_dn), .comp(reset_comp));

    always @(clk) begin
        #1;
        if (reset_watching && $isunknown({reset_track, reset_dp, reset_dn, reset_code, reset_done,
                                          reset_comp_out}))
            reset_unknowns++;
    end

    task automatic reset_sequence();
        repeat (3) high_phase();
        reset_rst_n = 1'b0;
        #1 reset_watching = 1'b1;
        repeat (4) high_phase();

        {reset_start, reset_test_mode, reset_sdi, reset_load} = 4'b0000;
        low_phase();
        reset_rst_n = 1'b1;
        repeat (3) high_phase();

        reset_start = 1'b1;
        repeat (16) high_phase();
        reset_load = 1'b1;
        reset_sdi  = 1'b1;
        reset_test_mode = 1'b1;
        repeat (8) high_phase();
        reset_rst_n = 1'b0;
        repeat (2) high_phase();
        reset_rst_n = 1'b1;
        repeat (40) high_phase();
        reset_start = 1'b0;
        repeat (4) high_phase();
    endtask

    initial begin
        fork
            main_sequence();
            reset_sequence();
        join
        if (checked < 1000)
            check(1'b0, $sformatf("only %0d checks ran", checked));
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (failures != 0 || reset_unknowns != 0)
            $fatal(1, "logic bench failed");
        $finish;
    end

endmodule
