module cell_arcs (a, b, cin, a0, a1, select, data, enable_n, sum, cout, y, z);
    input a;
    input b;
    input cin;
    input a0;
    input a1;
    input select;
    input data;
    input enable_n;
    output sum;
    output cout;
    output y;
    output z;

    sky130_fd_sc_hd__fa_1 adder (.A(a), .B(b), .CIN(cin), .COUT(cout), .SUM(sum));
    sky130_fd_sc_hd__mux2i_2 multiplexer (.A0(a0), .A1(a1), .S(select), .Y(y));
    sky130_fd_sc_hd__ebufn_4 driver (.A(data), .TE_B(enable_n), .Z(z));
endmodule
