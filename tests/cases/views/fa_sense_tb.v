`timescale 1ns / 1ps
module fa_sense_tb;
    reg  a, b, cin;
    wire sum, cout;
    real start;

    fa_sense design_under_test (.a(a), .b(b), .cin(cin), .sum(sum), .cout(cout));

    // SUM falls twice: A rises with B unequal to CIN, and A falls with B equal to CIN
    initial begin
        $sdf_annotate(`VIEWS_SDF, design_under_test);
        {a, b, cin} = 3'b001;
        #10 a = 1;
        start = $realtime;
        @(sum) $display("negative_unate %0.3f %b", $realtime - start, sum);
        #10 {a, b, cin} = 3'b100;
        #10 a = 0;
        start = $realtime;
        @(sum) $display("positive_unate %0.3f %b", $realtime - start, sum);
        #10 $finish(0);
    end

    initial #100 $fatal(1, "SUM did not change");
endmodule
