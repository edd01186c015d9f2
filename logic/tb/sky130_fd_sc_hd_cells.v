// ---------------------------------------------------------------------------
// sky130_fd_sc_hd_cells.v  zero-delay models of the instantiated kit cells
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sky130_fd_sc_hd__mux2_1 (input A0, input A1, input S, output X);
    assign X = S ? A1 : A0;
endmodule

module sky130_fd_sc_hd__clkbuf_4 (input A, output X);
    assign X = A;
endmodule

module sky130_fd_sc_hd__and2b_4 (input A_N, input B, output X);
    assign X = !A_N && B;
endmodule

module sky130_fd_sc_hd__buf_2 (input A, output X);
    assign X = A;
endmodule

module sky130_fd_sc_hd__buf_4 (input A, output X);
    assign X = A;
endmodule

module sky130_fd_sc_hd__inv_2 (input A, output Y);
    assign Y = !A;
endmodule

module sky130_fd_sc_hd__inv_4 (input A, output Y);
    assign Y = !A;
endmodule
