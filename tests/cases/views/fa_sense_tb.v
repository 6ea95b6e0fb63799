`timescale 1ns / 1ps
module fa_sense_tb;
    reg  a, b, cin;
    wire sum, cout;
    real start;

    fa_sense design_under_test (.a(a), .b(b), .cin(cin), .sum(sum), .cout(cout));

    // A moves SUM through each group and edge: B unequal to CIN selects the negative_unate group
    task move(input [2:0] inputs, input [8*14:1] sense, input [8*4:1] edge_name);
        begin
            #10 {a, b, cin} = inputs;
            #10 a = ~a;
            start = $realtime;
            @(sum) $display("%0s %0s %0.3f %b", sense, edge_name, $realtime - start, sum);
        end
    endtask

    initial begin
        $sdf_annotate(`VIEWS_SDF, design_under_test);
        move(3'b001, "negative_unate", "fall");
        move(3'b100, "positive_unate", "fall");
        move(3'b000, "positive_unate", "rise");
        move(3'b101, "negative_unate", "rise");
        #10 $finish(0);
    end

    initial #200 $fatal(1, "SUM did not change");
endmodule
