`timescale 1ns / 1ps
module views_tb;
    reg  [14:0] stimulus;
    wire [3:0]  sum, mux_n, a_n, bus;
    wire        cout, o2bb;
    integer     vector;

    views_demo design_under_test (
        .a(stimulus[3:0]), .b(stimulus[7:4]), .cin(stimulus[8]), .select(stimulus[9]), .x(stimulus[13:10]),
        .enable_n(stimulus[14]), .sum(sum), .cout(cout), .mux_n(mux_n), .a_n(a_n), .o2bb(o2bb), .bus(bus)
    );

    // every input vector once, held for a step that the annotated delays must settle within
`ifdef VIEWS_SDF
    localparam real STEP = `VIEWS_STEP_NS;
`else
    localparam real STEP = 1.0;
`endif
    initial begin
`ifdef VIEWS_SDF
        $sdf_annotate(`VIEWS_SDF, design_under_test);
`endif
        for (vector = 0; vector < (1 << 15); vector = vector + 1) begin
            stimulus = vector;
            #(STEP);
            $display("%h %b %b %b %b %b %b", stimulus, sum, cout, mux_n, a_n, o2bb, bus);
        end
        $display("vectors %0d", vector);
        $finish(0);
    end
endmodule
