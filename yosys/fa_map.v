module \$fa (A, B, C, X, Y);
    parameter WIDTH = 1;
    input [WIDTH-1:0] A, B, C;
    output [WIDTH-1:0] X, Y;

    genvar index;
    generate
        for (index = 0; index < WIDTH; index = index + 1) begin : bit_slice
            sky130_fd_sc_hd__fa_1 full_adder (.A(A[index]), .B(B[index]), .CIN(C[index]), .COUT(X[index]),
                                              .SUM(Y[index]));
        end
    endgenerate
endmodule
