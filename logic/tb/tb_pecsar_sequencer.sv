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

    // -----------------------------------------------------------------------
    // Stimulus and device
    // -----------------------------------------------------------------------
    logic clk_fast = 1'b0;
    logic clk_slow = 1'b0;
    logic spd = 1'b1;
    logic rst_n = 1'b1;
    logic cmp = 1'b0;

    wire       se, seb, cmpclk, eoc;
    wire [9:0] dacp, dacn, d;

    always #50  clk_fast = ~clk_fast;
    always #500 clk_slow = ~clk_slow;

    wire step_clock = spd ? clk_fast : clk_slow;

    pecsar_sequencer dut (
        .CLK_FAST(clk_fast),
        .CLK_SLOW(clk_slow),
        .SPD     (spd),
        .RST_N   (rst_n),
        .CMP     (cmp),
        .SE      (se),
        .SEB     (seb),
        .CMPCLK  (cmpclk),
        .DACP    (dacp),
        .DACN    (dacn),
        .D       (d),
        .EOC     (eoc)
    );

    // -----------------------------------------------------------------------
    // Ideal comparator
    // -----------------------------------------------------------------------
    // The held input is a code, so the ideal SAR keeps a tested bit while
    // the code is at or above the DAC word.
    int input_code = 0;

    always @(posedge cmpclk) cmp <= #2 (input_code >= dacp);

    // -----------------------------------------------------------------------
    // Bookkeeping
    // -----------------------------------------------------------------------
    int failures = 0;
    int unknown_outputs = 0;
    int cmpclk_pulses = 0;
    int checks = 0;
    bit watch_unknowns = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t ns: %s", $time, message);
    endtask

    function automatic int unknown_bits(input logic [33:0] value);
        int count = 0;
        for (int k = 0; k < 34; k++)
            if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
        return count;
    endfunction

    wire [33:0] outputs = {se, seb, cmpclk, eoc, dacp, dacn, d};

    always @(step_clock) begin
        #1;
        if (watch_unknowns) begin
            unknown_outputs += unknown_bits(outputs);
            if (rst_n === 1'b1) begin
                if (dacn !== ~dacp) fail($sformatf("DACN %b against DACP %b", dacn, dacp));
                if (seb !== ~se) fail("SEB is not the complement of SE");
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

    // One edge, checked 1 ns after it against the given step
    task automatic step_edge(input int step, input int code, input bit expect_eoc);
        @(posedge step_clock);
        #1;
        checks++;
        if (se !== (step == 1 || step == 2))
            fail($sformatf("SE = %b in step %0d", se, step));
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
        if (se !== 1'b0 || cmpclk !== 1'b0 || eoc !== 1'b0)
            fail("SE, CMPCLK or EOC high in reset");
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

        // Slow mode, selected while in reset
        assert_reset();
        spd = 1'b0;
        #3000;
        release_reset();
        conversion(123);
        conversion(900);
        conversion(900);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1_000_000;
        fail("time-out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
