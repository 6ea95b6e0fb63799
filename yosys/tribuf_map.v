module \$_TBUF_ (A, E, Y);
    input A, E;
    output Y;

    sky130_fd_sc_hd__ebufn_4 driver (.A(A), .TE_B(~E), .Z(Y));
endmodule
