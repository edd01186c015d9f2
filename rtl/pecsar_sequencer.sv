// ---------------------------------------------------------------------------
// pecsar_sequencer.sv  SAR step sequencer and DAC control
// ---------------------------------------------------------------------------

module pecsar_sequencer (
    input  logic       CLK_FAST,
    input  logic       CLK_SLOW,
    input  logic       SPD,
    input  logic       RST_N,
    input  logic       CMP,
    output logic       SE,
    output logic       SEB,
    output logic       CMPCLK,
    output logic [9:0] DACP,
    output logic [9:0] DACN,
    output logic [9:0] D,
    output logic       EOC
);

    localparam logic [3:0] LAST_STEP = 4'd12;
    localparam logic [3:0] SAMPLE_STEP = 4'd3;
    localparam logic [9:0] PRESET = 10'b10_0000_0000;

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
    // Step counter
    // -----------------------------------------------------------------------
    logic [3:0] step_count;
    logic [3:0] step_next;

    // Values 13 to 15 cannot arise in normal operation, so they return to
    // step 0 to keep a glitched counter inside the cycle.
    assign step_next = (step_count >= LAST_STEP) ? 4'd0 : step_count + 4'd1;

    // The reset state is the last step, so the first edge after release is a
    // step 0 whose load publishes no result.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) step_count <= LAST_STEP;
        else          step_count <= step_next;
    end

    // -----------------------------------------------------------------------
    // Sampling and comparator enables
    // -----------------------------------------------------------------------
    logic sample;
    logic decide;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            sample <= 1'b0;
            decide <= 1'b0;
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
            if (step_count == LAST_STEP) begin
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
