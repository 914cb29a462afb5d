`timescale 1ns / 1ps
module logic_nand2 (input A, input B, output Y);
    assign Y = ~(A & B);

    specify
        (A => Y) = (0.3, 0.2);
        (B => Y) = (0.3, 0.2);
    endspecify
endmodule
