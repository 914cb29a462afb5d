`timescale 1ns / 1ps
module logic_dffr (input D, input CLK, input RN, output reg Q);
    always @(posedge CLK or negedge RN)
        if (!RN)
            Q <= 1'b0;
        else
            Q <= D;

    // Typical values, inside the ranges of the typical Liberty's tables.
    specify
        (posedge CLK => (Q +: D)) = (0.9, 0.8);
        (negedge RN => (Q +: 1'b0)) = (0.8, 0.8);
        $setup(D, posedge CLK, 0.2);
        $hold(posedge CLK, D, 0.1);
        $recovery(posedge RN, posedge CLK, 0.0);
        $removal(posedge RN, posedge CLK, 0.2);
        $width(posedge CLK, 1.0);
        $width(negedge CLK, 1.0);
        $width(negedge RN, 1.0);
    endspecify
endmodule
