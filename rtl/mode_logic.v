// Mode decoder and polarity filter of the potentiostat.
`timescale 1ns / 1ps

module mode_logic (
    input  wire       cmp,      // 1 when VIN is below VCM, a positive cell voltage
    input  wire [1:0] mode,
    input  wire       clk,
    input  wire       rst_n,
    input  wire       bias_ok,  // comparator bias is up
    output wire       en_pos,
    output wire       en_neg,
    output wire       pd
);

    // DECODE
    wire forced_pos = ~mode[1] & mode[0];
    wire forced_neg = mode[1] & ~mode[0];
    wire is_auto = ~mode[1] & ~mode[0];
    assign pd = mode[1] & mode[0];

    // The filter restarts whenever the comparator cannot be trusted: in reset, in
    // power-down and until its bias is up.
    wire clear_n = rst_n & ~pd & bias_ok;

    // SYNCHRONISER AND FILTER
    // count holds the run of equal samples less one, and the fourth equal sample sets
    // the polarity. It starts at -3, so that the two reset values that leave the
    // synchroniser first are passed over and never count as samples.
    reg       sync1, sync2;
    reg       candidate;
    reg [2:0] count;
    reg       polarity;
    reg       valid;
    always @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
            candidate <= 1'b0;
            count <= 3'd5;
            polarity <= 1'b0;
            valid <= 1'b0;
        end else begin
            sync1 <= cmp;
            sync2 <= sync1;
            if (sync2 != candidate) begin
                candidate <= sync2;
                count <= 3'd0;
            end else if (count != 3'd3) begin
                count <= count + 3'd1;
                if (count == 3'd2) begin
                    polarity <= candidate;
                    valid <= 1'b1;
                end
            end
        end

    // OUTPUTS
    wire auto_pos = is_auto & valid & polarity;
    wire auto_neg = is_auto & valid & ~polarity;
    assign en_pos = forced_pos | auto_pos;
    assign en_neg = forced_neg | auto_neg;

endmodule
