`timescale 1ns / 1ps
module logic_inv (input A, output Y);
    assign Y = ~A;

    specify
        (A => Y) = (0.3, 0.3);
    endspecify
endmodule
