`timescale 1ns / 1ps
module cell_arcs_tb;
    reg  [7:0] inputs;
    wire [3:0] outputs;
    reg        previous;
    real       start;
    integer    pin, state;

    cell_arcs design_under_test (
        .a(inputs[0]), .b(inputs[1]), .cin(inputs[2]), .a0(inputs[3]), .a1(inputs[4]), .select(inputs[5]),
        .data(inputs[6]), .enable_n(inputs[7]), .sum(outputs[0]), .cout(outputs[1]), .y(outputs[2]), .z(outputs[3])
    );

    // each move settles a state and flips one input, then prints the state, the input's bit and new level, the
    // watched output's bit, its old and new level and the delay
    task move(input [7:0] state, input integer flip, input integer watch);
        begin
            #10 inputs = state;
            #10 previous = outputs[watch];
            inputs[flip] = ~inputs[flip];
            start = $realtime;
            wait (outputs[watch] !== previous);
            $display("%b %0d %b %0d %b %b %0.3f", state, flip, inputs[flip], watch, previous, outputs[watch],
                     $realtime - start);
        end
    endtask

    initial begin
`ifdef VIEWS_SDF
        $sdf_annotate(`VIEWS_SDF, design_under_test);
`endif

        // fa_1: A, B and CIN to SUM in every state of the other two, each edge
        for (pin = 0; pin < 3; pin = pin + 1)
            for (state = 0; state < 8; state = state + 1)
                move(state, pin, 0);

        // mux2i_2: S to Y with A0 high and A1 low, then the reverse
        move(8'b00001000, 5, 2);
        move(8'b00101000, 5, 2);
        move(8'b00010000, 5, 2);
        move(8'b00110000, 5, 2);

        // ebufn_4: TE_B to Z, the enable to 1 and to 0, the release from 0 and from 1
        move(8'b11000000, 7, 3);
        move(8'b10000000, 7, 3);
        move(8'b00000000, 7, 3);
        move(8'b01000000, 7, 3);
        #10 $finish(0);
    end

    initial #2000 $fatal(1, "an output did not change");
endmodule
