`timescale 1ns / 1ps
module fa_sense_tb;
    reg  a, b, cin;
    wire sum, cout;
    real start;
    integer state;

    fa_sense design_under_test (.a(a), .b(b), .cin(cin), .sum(sum), .cout(cout));

    // A moves SUM from every state of A, B and CIN; the state before the move, the delay and SUM are printed
    initial begin
`ifdef VIEWS_SDF
        $sdf_annotate(`VIEWS_SDF, design_under_test);
`endif
        for (state = 0; state < 8; state = state + 1) begin
            #10 {a, b, cin} = state;
            #10 a = ~a;
            start = $realtime;
            @(sum) $display("%b %0.3f %b", state[2:0], $realtime - start, sum);
        end
        #10 $finish(0);
    end

    initial #400 $fatal(1, "SUM did not change");
endmodule
