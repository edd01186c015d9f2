// ---------------------------------------------------------------------------
// pecsar_sequencer.sv  SAR step sequencer and DAC control
// ---------------------------------------------------------------------------

module pecsar_sequencer #(
    parameter int VOTES = 3
) (
    input  logic       CLK_FAST,
    input  logic       CLK_SLOW,
    input  logic       SPD,
    input  logic       RST_N,
    input  logic       CAL,
    input  logic       CMP,
    output logic       SE,
    output logic       SEB,
    output logic       CMPCLK,
    output logic       SHORT,
    output logic [6:0] TRIM,
    output logic [9:0] DACP,
    output logic [9:0] DACN,
    output logic [9:0] D,
    output logic       EOC
);

    localparam logic [3:0] LAST_STEP = 4'd12;
    localparam logic [3:0] SAMPLE_STEP = 4'd3;
    localparam logic [9:0] PRESET = 10'b10_0000_0000;
    localparam logic [6:0] TRIM_CENTRE = 7'b100_0000;
    // Clocks with SHORT high before the first decision: the short's 33 ns
    // time constant at ss_cold settles a full-scale sampled difference to
    // about 0.01 mV by the first decision of the search in fast mode.
    localparam int SETTLE_CLOCKS = 4;
    localparam logic [2:0] RUN_UP_LAST = 3'(3 + SETTLE_CLOCKS);
    localparam int VOTE_BITS = $clog2(VOTES + 1);

    if (VOTES % 2 == 0) begin : votes_check
        $error("VOTES must be odd for a majority");
    end

    // -----------------------------------------------------------------------
    // Clock selection
    // -----------------------------------------------------------------------
    logic clock_selected;
    logic clock;

    sky130_fd_sc_hd__mux2_1 clock_mux (
        .A0(CLK_SLOW),
        .A1(CLK_FAST),
        .S (SPD),
        .X (clock_selected)
    );

    sky130_fd_sc_hd__clkbuf_4 clock_buffer (
        .A(clock_selected),
        .X(clock)
    );

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clock or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // Offset calibration
    // -----------------------------------------------------------------------
    logic                 sample;
    logic                 decide;
    logic                 calibrating;
    logic [2:0]           run_up;
    logic [VOTE_BITS-1:0] vote;
    logic [VOTE_BITS-1:0] ones;
    logic [6:0]           trim_code;
    logic                 shorted;
    logic [6:0]           tested;
    logic                 keep;
    logic                 bit_done;
    logic                 search_done;

    // CAL is loaded on every edge that the synchroniser still holds in
    // reset, the last of them being the release edge, so it needs no
    // synchroniser of its own while it stays static around the release.
    always_ff @(posedge clock or negedge RST_N) begin
        if (!RST_N)           calibrating <= 1'b0;
        else if (!reset_n)    calibrating <= CAL;
        else if (search_done) calibrating <= 1'b0;
    end

    // The bit under test is the lowest one set, since the bits below it are
    // still clear.
    always_comb begin
        tested = '0;
        for (int k = 6; k >= 1; k--)
            if (trim_code[k]) tested = 7'(1 << k);
    end

    // An edge reads a decision of the search while decide is high. A code
    // with no bit under test ends the search too, so an upset cannot hold
    // the converter in calibration.
    assign keep        = (ones + VOTE_BITS'(CMP)) > VOTE_BITS'(VOTES / 2);
    assign bit_done    = calibrating && decide && (vote == VOTE_BITS'(VOTES - 1));
    assign search_done = bit_done && !(|tested[6:2]);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            run_up    <= 3'd0;
            vote      <= '0;
            ones      <= '0;
            trim_code <= TRIM_CENTRE;
            shorted   <= 1'b0;
        end else if (calibrating) begin
            if (run_up != RUN_UP_LAST) run_up <= run_up + 3'd1;
            // One clock with SE and SHORT both low, so that the inputs are
            // never tied together through the switches.
            shorted <= (run_up >= 3'd3) && !search_done;
            if (bit_done) begin
                vote      <= '0;
                ones      <= '0;
                trim_code <= (trim_code & ~tested) | (keep ? tested : 7'd0) | (tested >> 1);
            end else if (decide) begin
                vote <= vote + VOTE_BITS'(1);
                ones <= ones + VOTE_BITS'(CMP);
            end
        end
    end

    // -----------------------------------------------------------------------
    // Step counter
    // -----------------------------------------------------------------------
    logic [3:0] step_count;
    logic [3:0] step_next;

    // Values 13 to 15 cannot arise in normal operation, so they return to
    // step 0 to keep a glitched counter inside the cycle.
    assign step_next = (step_count >= LAST_STEP) ? 4'd0 : step_count + 4'd1;

    // The reset state is the last step, so the first edge after release is a
    // step 0 whose load publishes no result. The counter stays in that state
    // through a calibration.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)          step_count <= LAST_STEP;
        else if (!calibrating) step_count <= step_next;
    end

    // -----------------------------------------------------------------------
    // Sampling and comparator enables
    // -----------------------------------------------------------------------
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            sample <= 1'b0;
            decide <= 1'b0;
        end else if (calibrating) begin
            sample <= (run_up < 3'd2);
            decide <= shorted && (run_up == RUN_UP_LAST) && !search_done;
        end else begin
            sample <= (step_next == 4'd1) || (step_next == 4'd2);
            decide <= (step_next >= SAMPLE_STEP);
        end
    end

    // -----------------------------------------------------------------------
    // SAR register
    // -----------------------------------------------------------------------
    logic [9:0] sar;

    // Bit k is decided on entry to step 13 - k and tested from step 12 - k.
    // Bit 9 is tested by the preset itself, and bit 0 is decided straight
    // into the output register.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            sar <= PRESET;
        end else if (step_next == 4'd0) begin
            sar <= PRESET;
        end else begin
            for (int k = 1; k <= 9; k++)
                if (step_next == 4'(13 - k)) sar[k] <= CMP;
            for (int k = 0; k <= 8; k++)
                if (step_next == 4'(12 - k)) sar[k] <= 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Output register
    // -----------------------------------------------------------------------
    logic loaded;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            D      <= 10'd0;
            EOC    <= 1'b0;
            loaded <= 1'b0;
        end else begin
            EOC <= 1'b0;
            if (step_count == LAST_STEP && !calibrating) begin
                D      <= {sar[9:1], CMP};
                EOC    <= loaded;
                loaded <= 1'b1;
            end
        end
    end

    // -----------------------------------------------------------------------
    // Analog drivers
    // -----------------------------------------------------------------------

    // The enable changes one clock-to-Q after the rising edge, while the
    // inverted clock is already low, so the gate output cannot glitch.
    sky130_fd_sc_hd__and2b_4 cmpclk_gate (
        .A_N(clock),
        .B  (decide),
        .X  (CMPCLK)
    );

    sky130_fd_sc_hd__buf_4 se_driver (
        .A(sample),
        .X(SE)
    );

    sky130_fd_sc_hd__inv_4 seb_driver (
        .A(sample),
        .Y(SEB)
    );

    sky130_fd_sc_hd__buf_2 short_driver (
        .A(shorted),
        .X(SHORT)
    );

    for (genvar k = 0; k < 7; k++) begin : trim_driver
        sky130_fd_sc_hd__buf_1 driver (
            .A(trim_code[k]),
            .X(TRIM[k])
        );
    end

    for (genvar k = 0; k < 10; k++) begin : dac_driver
        sky130_fd_sc_hd__buf_2 p_driver (
            .A(sar[k]),
            .X(DACP[k])
        );

        sky130_fd_sc_hd__inv_2 n_driver (
            .A(sar[k]),
            .Y(DACN[k])
        );
    end

endmodule
