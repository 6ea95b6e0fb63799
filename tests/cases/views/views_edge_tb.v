`timescale 1ns / 1ps
module views_edge_tb;
    reg  [14:0] stimulus;
    wire [3:0]  sum, mux_n, a_n, bus;
    wire        cout, o2bb;
    integer     flip;

    views_demo design_under_test (
        .a(stimulus[3:0]), .b(stimulus[7:4]), .cin(stimulus[8]), .select(stimulus[9]), .x(stimulus[13:10]),
        .enable_n(stimulus[14]), .sum(sum), .cout(cout), .mux_n(mux_n), .a_n(a_n), .o2bb(o2bb), .bus(bus)
    );

    // the vector settles for 10 ns, then one input bit flips and every output change is printed with its time
    initial begin
        $sdf_annotate(`VIEWS_SDF, design_under_test);
        if (!$value$plusargs("vector=%h", stimulus) || !$value$plusargs("flip=%d", flip))
            $fatal(1, "give +vector=HEX and +flip=BIT");
        #10 stimulus[flip] = ~stimulus[flip];
        #10 $finish(0);
    end

    always @(sum, cout, mux_n, a_n, o2bb, bus)
        if ($realtime >= 10.0)
            $display("%0.3f %b %b %b %b %b %b", $realtime, sum, cout, mux_n, a_n, o2bb, bus);
endmodule
