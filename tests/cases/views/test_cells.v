// function-only test models of the library's cells, for Icarus runs of a mapped netlist; no timing
module sky130_fd_sc_hd__clkinv_8 (input A, output Y);
    assign Y = ~A;
endmodule

module sky130_fd_sc_hd__o2bb2ai_1 (input A1_N, input A2_N, input B1, input B2, output Y);
    assign Y = (~B1 & ~B2) | (A1_N & A2_N);
endmodule

module sky130_fd_sc_hd__mux2i_2 (input A0, input A1, input S, output Y);
    assign Y = S ? ~A1 : ~A0;
endmodule

module sky130_fd_sc_hd__fa_1 (input A, input B, input CIN, output COUT, output SUM);
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
endmodule

module sky130_fd_sc_hd__ebufn_4 (input A, input TE_B, output Z);
    assign Z = TE_B ? 1'bz : A;
endmodule
