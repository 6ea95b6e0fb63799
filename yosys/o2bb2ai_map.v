// A | !B, with each pair of o2bb2ai_1 inputs tied together
module \$_ORNOT_ (A, B, Y);
    input A, B;
    output Y;

    sky130_fd_sc_hd__o2bb2ai_1 gate (.A1_N(A), .A2_N(A), .B1(B), .B2(B), .Y(Y));
endmodule

// !((A | B) & (C | D)), the first pair through inverters
module \$_OAI4_ (A, B, C, D, Y);
    input A, B, C, D;
    output Y;

    sky130_fd_sc_hd__o2bb2ai_1 gate (.A1_N(~A), .A2_N(~B), .B1(C), .B2(D), .Y(Y));
endmodule

// !(A & B), A through an inverter to both first inputs
module \$_NAND_ (A, B, Y);
    input A, B;
    output Y;

    sky130_fd_sc_hd__o2bb2ai_1 gate (.A1_N(~A), .A2_N(~A), .B1(B), .B2(B), .Y(Y));
endmodule
