module views_demo (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input        select,
    input  [3:0] x,
    input        enable_n,
    output [3:0] sum,
    output       cout,
    output [3:0] mux_n,
    output [3:0] a_n,
    output       o2bb,
    output [3:0] bus
);
    wire [4:0] carry;

    // ripple-carry adder
    assign carry[0] = cin;
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : stage
            assign sum[bit_index] = a[bit_index] ^ b[bit_index] ^ carry[bit_index];
            assign carry[bit_index + 1] = (a[bit_index] & b[bit_index]) | (a[bit_index] & carry[bit_index])
                                          | (b[bit_index] & carry[bit_index]);
        end
    endgenerate
    assign cout = carry[4];

    // inverting multiplexers and inverters
    assign mux_n = ~(select ? b : a);
    assign a_n = ~a;

    // or-and-invert with inverted first inputs
    assign o2bb = ~((~x[0] | ~x[1]) & (x[2] | x[3]));

    // three-state bus driver, enabled low
    assign bus = enable_n ? 4'bz : mux_n;
endmodule
