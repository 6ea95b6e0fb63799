module \$_NOT_ (A, Y);
    input A;
    output Y;

    sky130_fd_sc_hd__clkinv_8 inverter (.A(A), .Y(Y));
endmodule

module \$_NMUX_ (A, B, S, Y);
    input A, B, S;
    output Y;

    sky130_fd_sc_hd__mux2i_2 multiplexer (.A0(A), .A1(B), .S(S), .Y(Y));
endmodule
