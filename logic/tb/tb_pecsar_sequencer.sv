// ---------------------------------------------------------------------------
// tb_pecsar_sequencer.sv  self-checking sequencer testbench (iverilog -g2012)
// ---------------------------------------------------------------------------
// iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o build/logic/tb_pecsar_sequencer
//     logic/tb/tb_pecsar_sequencer.sv rtl/pecsar_sequencer.sv
//     -l $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v
//     -l $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
// vvp -n build/logic/tb_pecsar_sequencer
// The kit cells come from the PDK's functional Verilog models. The checks sit
// 1 ns after each edge, so the flip-flop delay (UNIT_DELAY) must stay below it.
// With -DGATE_LEVEL the synthesised netlist can stand in for the RTL, without
// the counter recovery cases.

`timescale 1ns / 1ps

module tb_pecsar_sequencer;

    localparam int STEPS = 13;
    localparam int PRESET = 512;
    localparam int VOTES = 3;
    localparam int CENTRE = 64;
    // clocks with SHORT high before the first decision of the search
    localparam int SETTLE_CLOCKS = 4;

    // -----------------------------------------------------------------------
    // Stimulus and device
    // -----------------------------------------------------------------------
    logic clk_fast = 1'b0;
    logic clk_slow = 1'b0;
    logic spd = 1'b1;
    logic rst_n = 1'b1;
    logic cal = 1'b0;
    logic cmp = 1'b0;

    wire       se, seb, cmpclk, eoc, shorted;
    wire [6:0] trim;
    wire [9:0] dacp, dacn, d;

    always #50  clk_fast = ~clk_fast;
    always #500 clk_slow = ~clk_slow;

    wire step_clock = spd ? clk_fast : clk_slow;

    pecsar_sequencer dut (
        .CLK_FAST(clk_fast),
        .CLK_SLOW(clk_slow),
        .SPD     (spd),
        .RST_N   (rst_n),
        .CAL     (cal),
        .CMP     (cmp),
        .SE      (se),
        .SEB     (seb),
        .CMPCLK  (cmpclk),
        .SHORT   (shorted),
        .TRIM    (trim),
        .DACP    (dacp),
        .DACN    (dacn),
        .D       (d),
        .EOC     (eoc)
    );

    // -----------------------------------------------------------------------
    // Comparator model
    // -----------------------------------------------------------------------
    // The held input is a code, so the ideal SAR keeps a tested bit while
    // the code is at or above the DAC word. With SHORT high the inputs are
    // shorted, and the comparator trips at offset_h + (TRIM - 64) in units
    // of h, with Gaussian noise of noise_h rms.
    int input_code = 0;
    real offset_h = 0.0;
    real noise_h = 0.0;

    // One vote of every bit inverted, the first of bit 6, the second of
    // bit 5, the last of bit 4 and so on
    bit scripted = 1'b0;

    // Reference search, built from the votes that the model gave
    int search_votes = 0;
    int search_ones = 0;
    int split_bits = 0;
    logic [6:0] search_kept = '0;

    // xorshift32 from a fixed seed, and the sum of twelve uniform draws for
    // a unit Gaussian
    logic [31:0] noise_state = 32'h2545_f491;

    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 17;
        noise_state ^= noise_state << 5;
        return noise_state / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real sum = 0.0;
        for (int k = 0; k < 12; k++) sum += uniform();
        return sum - 6.0;
    endfunction

    task automatic search_decision(output bit vote);
        int k = 6 - search_votes / VOTES;
        int index = search_votes % VOTES;
        real trip;
        if (k < 1) begin
            fail($sformatf("decision %0d of a %0d-decision search", search_votes + 1, 6 * VOTES));
            vote = 1'b0;
            return;
        end
        if (trim !== (search_kept | 7'(1 << k)))
            fail($sformatf("TRIM = %b on vote %0d of bit %0d, expected %b", trim, index, k,
                           search_kept | 7'(1 << k)));
        trip = offset_h + real'(int'(trim) - CENTRE);
        vote = (noise_h * gaussian() - trip) > 0.0;
        if (scripted && index == (6 - k) % VOTES) vote = !vote;
        search_ones += vote;
        search_votes++;
        if (index == VOTES - 1) begin
            if (2 * search_ones > VOTES) search_kept[k] = 1'b1;
            if (search_ones != 0 && search_ones != VOTES) split_bits++;
            search_ones = 0;
        end
    endtask

    always @(posedge cmpclk) begin
        bit vote;
        if (shorted === 1'b1) begin
            search_decision(vote);
            cmp <= #2 vote;
        end else begin
            cmp <= #2 (input_code >= dacp);
        end
    end

    // -----------------------------------------------------------------------
    // Bookkeeping
    // -----------------------------------------------------------------------
    int failures = 0;
    int unknown_outputs = 0;
    int cmpclk_pulses = 0;
    int checks = 0;
    bit watch_unknowns = 1'b0;

    initial $timeformat(-9, 1, " ns", 0);

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t: %s", $time, message);
    endtask

    function automatic int unknown_bits(input logic [41:0] value);
        int count = 0;
        for (int k = 0; k < 42; k++)
            if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
        return count;
    endfunction

    wire [41:0] outputs = {se, seb, cmpclk, eoc, shorted, trim, dacp, dacn, d};

    always @(step_clock) begin
        #1;
        if (watch_unknowns) begin
            unknown_outputs += unknown_bits(outputs);
            if (rst_n === 1'b1) begin
                if (dacn !== ~dacp) fail($sformatf("DACN %b against DACP %b", dacn, dacp));
                if (seb !== ~se) fail("SEB is not the complement of SE");
            end else if (rst_n === 1'b0) begin
                if (trim !== 7'(CENTRE) || shorted !== 1'b0)
                    fail($sformatf("TRIM = %b, SHORT = %b in reset", trim, shorted));
            end
        end
    end

    always @(posedge cmpclk) begin
        cmpclk_pulses++;
        if (step_clock !== 1'b0) fail("CMPCLK rose while the clock was high");
        if (se !== 1'b0) fail("CMPCLK rose while tracking");
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    // DAC word of an ideal conversion of code after the edge into step
    function automatic int expected_dac(input int code, input int step);
        if (step <= 3) return PRESET;
        return ((code >> (13 - step)) << (13 - step)) | (1 << (12 - step));
    endfunction

    // Trim code that the conversions must see
    logic [6:0] applied_trim = 7'(CENTRE);

    // One edge, checked 1 ns after it against the given step
    task automatic step_edge(input int step, input int code, input bit expect_eoc);
        @(posedge step_clock);
        #1;
        checks++;
        if (se !== (step == 1 || step == 2))
            fail($sformatf("SE = %b in step %0d", se, step));
        if (shorted !== 1'b0 || trim !== applied_trim)
            fail($sformatf("SHORT = %b, TRIM = %b in step %0d, expected 0, %b", shorted, trim, step,
                           applied_trim));
        if (dacp !== expected_dac(code, step))
            fail($sformatf("DACP = %0d in step %0d, expected %0d", dacp, step, expected_dac(code, step)));
        if (eoc !== (step == 0 && expect_eoc))
            fail($sformatf("EOC = %b in step %0d", eoc, step));
        if (step == 0 && expect_eoc && d !== code)
            fail($sformatf("D = %0d, expected %0d", d, code));
    endtask

    // A whole conversion, from just after a step 0 edge to the next one
    task automatic conversion(input int code, input bit expect_eoc = 1'b1);
        int pulses;
        input_code = code;
        pulses = cmpclk_pulses;
        for (int step = 1; step < STEPS; step++) step_edge(step, code, 1'b0);
        step_edge(0, code, expect_eoc);
        if (cmpclk_pulses - pulses != 10)
            fail($sformatf("%0d CMPCLK pulses in a conversion", cmpclk_pulses - pulses));
    endtask

    // Release mid-way through a low half, then expect the synchroniser's two
    // edges and a first load that raises no EOC.
    task automatic release_reset();
        @(negedge step_clock);
        #5 rst_n = 1'b1;
        step_edge(0, 0, 1'b0);
        step_edge(0, 0, 1'b0);
        step_edge(0, 0, 1'b0);
    endtask

    task automatic assert_reset();
        #3 rst_n = 1'b0;
        #1;
        if (dacp !== PRESET[9:0]) fail($sformatf("DACP = %0d in reset", dacp));
        if (se !== 1'b0 || cmpclk !== 1'b0 || eoc !== 1'b0 || shorted !== 1'b0)
            fail("SE, CMPCLK, EOC or SHORT high in reset");
        if (trim !== 7'(CENTRE)) fail($sformatf("TRIM = %b in reset", trim));
        applied_trim = 7'(CENTRE);
    endtask

    // -----------------------------------------------------------------------
    // Calibration checks
    // -----------------------------------------------------------------------

    // Final code of a search without noise: the highest even code whose
    // trip point lies below zero, or 0, with bit 0 set
    function automatic logic [6:0] expected_trim(input real offset);
        logic [6:0] code = 7'd1;
        for (int u = 2; u <= 126; u += 2)
            if (offset + real'(u - CENTRE) < 0.0) code = 7'(u + 1);
        return code;
    endfunction

    // Final code of the scripted search under a vote rule: 0 majority,
    // 1 last vote, 2 first vote, 3 any vote, 4 every vote
    function automatic logic [6:0] scripted_trim(input real offset, input int rule);
        logic [6:0] kept = '0;
        for (int k = 6; k >= 1; k--) begin
            int ones = 0;
            bit votes[VOTES];
            bit truth = (offset + real'(int'(kept | 7'(1 << k)) - CENTRE)) < 0.0;
            for (int v = 0; v < VOTES; v++) begin
                votes[v] = truth ^ (v == (6 - k) % VOTES);
                ones += votes[v];
            end
            case (rule)
                0: kept[k] = 2 * ones > VOTES;
                1: kept[k] = votes[VOTES - 1];
                2: kept[k] = votes[0];
                3: kept[k] = ones > 0;
                4: kept[k] = ones == VOTES;
            endcase
        end
        return kept | 7'd1;
    endfunction

    // Rising edges from the release of RST_N to the one that starts the
    // first conversion's sampling, over every calibration
    int calibration_clocks = 0;
    int calibration_clocks_low = 1 << 30;
    int calibration_runs = 0;

    task automatic new_search(input real offset, input real noise, input bit flip);
        offset_h = offset;
        noise_h = noise;
        scripted = flip;
        search_votes = 0;
        search_ones = 0;
        search_kept = '0;
    endtask

    // Release with CAL high, then follow the run-up and the search edge by
    // edge up to the step 0 that comes before the first conversion.
    task automatic calibrate(input real offset, input real noise, input bit flip,
                             output logic [6:0] result);
        int edges = 0;
        int sampling = 0;
        int gap = 0;
        int short_edge = 0;
        int vote_edge = 0;
        int pulses = cmpclk_pulses;
        bit searching = 1'b0;

        new_search(offset, noise, flip);
        result = 'x;
        if (cal !== 1'b1) fail("calibration started with CAL low");

        @(negedge step_clock);
        #5 rst_n = 1'b1;
        step_edge(0, 0, 1'b0);
        step_edge(0, 0, 1'b0);
        edges = 2;

        // Run-up and search, up to the edge that lowers SHORT
        forever begin
            @(posedge step_clock);
            #1;
            edges++;
            checks++;
            if (dacp !== PRESET[9:0]) fail($sformatf("DACP = %0d during calibration", dacp));
            if (eoc !== 1'b0 || d !== 10'd0) fail("EOC or D moved during calibration");
            if (!searching && shorted === 1'b1) begin
                searching = 1'b1;
                short_edge = edges;
                if (sampling != 2) fail($sformatf("%0d sampling clocks before the search", sampling));
                if (gap != 1) fail($sformatf("%0d clocks with SE and SHORT low before the search", gap));
            end
            if (!searching) begin
                if (se === 1'b1) begin
                    sampling++;
                    if (gap != 0) fail("SE high again after it fell in the run-up");
                end else gap++;
                if (trim !== 7'(CENTRE)) fail($sformatf("TRIM = %b in the run-up", trim));
            end else if (shorted === 1'b1) begin
                if (se !== 1'b0) fail("SE high during the search");
                if (trim[0] !== 1'b0) fail("TRIM0 set during the search");
                if (search_votes > 0 && vote_edge == 0) vote_edge = edges;
            end else begin
                break;
            end
            if (edges > 100) begin
                fail("calibration did not end");
                break;
            end
        end

        // The first vote is read one edge after the step that decides it.
        if (vote_edge - short_edge != SETTLE_CLOCKS + 1)
            fail($sformatf("%0d clocks with SHORT high before the first decision, expected %0d",
                           vote_edge - short_edge - 1, SETTLE_CLOCKS));
        if (search_votes != 6 * VOTES || cmpclk_pulses - pulses != 6 * VOTES)
            fail($sformatf("%0d decisions in the search, expected %0d", cmpclk_pulses - pulses, 6 * VOTES));
        if (se !== 1'b0) fail("SE high as SHORT falls");
        if (trim !== (search_kept | 7'd1))
            fail($sformatf("TRIM = %b after the search, majority of the votes gives %b", trim,
                           search_kept | 7'd1));
        result = trim;
        applied_trim = trim;

        // Empty load, then the first conversion samples.
        step_edge(0, 0, 1'b0);
        edges += 2;
        calibration_runs++;
        if (edges > calibration_clocks) calibration_clocks = edges;
        if (edges < calibration_clocks_low) calibration_clocks_low = edges;
    endtask

    // Reset, calibrate and convert once
    task automatic calibrated_conversion(input real offset, input real noise, input bit flip,
                                         input int code, output logic [6:0] result);
        assert_reset();
        cal = 1'b1;
        #200;
        calibrate(offset, noise, flip, result);
        conversion(code);
    endtask

    // Force the counter outside its cycle in a low half, then expect a step 0
    // without a load and a clean conversion after it.
`ifndef GATE_LEVEL
    logic [3:0] forced_step;

    task automatic force_step(input logic [3:0] value, input int code);
        forced_step = value;
        @(negedge step_clock);
        #5 force dut.step_count = forced_step;
        #1 release dut.step_count;
        input_code = code;
        step_edge(0, code, 1'b0);
        conversion(code);
    endtask
`endif

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    int codes[$] = '{0, 511, 512, 1023, 1, 1022, 341, 682, 700, 700, 700};
    int seed = 32'h1234_5678;

    // Noise runs: 0.36 mV rms of comparator noise against h = 0.5 mV
    localparam real NOISE_H = 0.36 / 0.5;
    localparam int NOISE_RUNS = 100;
    localparam int MISSES_ALLOWED = NOISE_RUNS / 20;
    localparam real SCRIPTED_OFFSET = 21.3;
    real edge_offsets[$] = '{-200.0, -64.5, -63.5, -62.5, -0.5, 0.5, 62.5, 63.5, 64.5, 200.0};
    real offset;
    int error;
    int misses = 0;
    logic [6:0] result;

    initial begin
        for (int k = 0; k < 12; k++) begin
            seed = seed * 1103515245 + 12345;
            codes.push_back((seed >>> 16) & 1023);
        end

        // Fast mode
        #20 rst_n = 1'b0;
        #1 watch_unknowns = 1'b1;
        unknown_outputs += unknown_bits(outputs);
        #300;
        release_reset();
        foreach (codes[k]) conversion(codes[k]);

        // Counter recovery, which needs the RTL register names
`ifndef GATE_LEVEL
        force_step(4'd13, 300);
        force_step(4'd14, 301);
        force_step(4'd15, 302);
`endif

        // Reset in the middle of a conversion
        input_code = 900;
        repeat (6) @(posedge step_clock);
        assert_reset();
        #400;
        release_reset();
        conversion(900);
        conversion(900);

        // CAL is read at the release alone, so raising it while converting
        // changes nothing.
        input_code = 410;
        repeat (5) @(posedge step_clock);
        #7 cal = 1'b1;
        step_edge(6, 410, 1'b0);
        for (int step = 7; step < STEPS; step++) step_edge(step, 410, 1'b0);
        step_edge(0, 410, 1'b1);
        conversion(77);
        cal = 1'b0;

        // Slow mode, selected while in reset
        assert_reset();
        spd = 1'b0;
        #3000;
        release_reset();
        conversion(123);
        conversion(900);
        conversion(900);

        // Calibration in slow mode, then CAL lowered while converting
        calibrated_conversion(-9.25, 0.0, 1'b0, 600, result);
        if (result !== expected_trim(-9.25)) fail($sformatf("slow mode: TRIM = %b", result));
        cal = 1'b0;
        conversion(601);

        // Noise-free sweep across the range and beyond it, fast mode
        assert_reset();
        spd = 1'b1;
        #300;
        for (int j = 0; j <= 43; j++) begin
            offset = -75.25 + 3.5 * j;
            calibrated_conversion(offset, 0.0, 1'b0, (37 * j + 5) % 1024, result);
            if (result !== expected_trim(offset))
                fail($sformatf("offset %.2f h: TRIM = %b, expected %b", offset, result,
                               expected_trim(offset)));
        end
        foreach (edge_offsets[k]) begin
            calibrated_conversion(edge_offsets[k], 0.0, 1'b0, 512 + k, result);
            if (result !== expected_trim(edge_offsets[k]))
                fail($sformatf("offset %.2f h: TRIM = %b, expected %b", edge_offsets[k], result,
                               expected_trim(edge_offsets[k])));
        end

        // Reset in the middle of a search, then a whole calibration
        assert_reset();
        cal = 1'b1;
        #200;
        new_search(-40.25, 0.0, 1'b0);
        @(negedge step_clock);
        #5 rst_n = 1'b1;
        repeat (12) @(posedge step_clock);
        if (shorted !== 1'b1 || search_votes == 0) fail("no search under way before the reset");
        assert_reset();
        #200;
        calibrate(30.75, 0.0, 1'b0, result);
        if (result !== expected_trim(30.75)) fail($sformatf("after a reset in the search: TRIM = %b", result));
        conversion(999);

        // Scripted votes: a vote rule other than the majority ends elsewhere.
        for (int rule = 1; rule <= 4; rule++)
            if (scripted_trim(SCRIPTED_OFFSET, rule) === scripted_trim(SCRIPTED_OFFSET, 0))
                fail($sformatf("the scripted case does not tell vote rule %0d from the majority", rule));
        if (scripted_trim(SCRIPTED_OFFSET, 0) !== expected_trim(SCRIPTED_OFFSET))
            fail("the scripted case moves the majority");
        calibrated_conversion(SCRIPTED_OFFSET, 0.0, 1'b1, 256, result);
        if (result !== expected_trim(SCRIPTED_OFFSET))
            fail($sformatf("scripted votes: TRIM = %b, the majority gives %b", result,
                           expected_trim(SCRIPTED_OFFSET)));

        // Noise runs at offsets drawn inside the range
        for (int run = 0; run < NOISE_RUNS; run++) begin
            offset = 120.0 * uniform() - 60.0;
            calibrated_conversion(offset, NOISE_H, 1'b0, 1023 - 9 * run, result);
            error = int'(result) - int'(expected_trim(offset));
            if (error > 2 || error < -2) misses++;
        end
        if (misses > MISSES_ALLOWED)
            fail($sformatf("%0d of %0d noise runs more than one code off", misses, NOISE_RUNS));
        if (split_bits == 0) fail("the noise never split a vote");
        if (calibration_clocks != calibration_clocks_low)
            fail($sformatf("calibration took %0d to %0d clocks", calibration_clocks_low, calibration_clocks));

        $display("checks = %0d", checks);
        $display("calibration_runs = %0d", calibration_runs);
        $display("calibration_misses = %0d", misses);
        $display("split_votes = %0d", split_bits);
        $display("calibration_clocks = %0d", calibration_clocks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #10_000_000;
        fail("time-out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
