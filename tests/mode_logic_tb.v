`timescale 1ns / 1ps
// Stand-alone tests of the mode logic.
module mode_logic_tb;

    reg        cmp = 1'b0;
    reg  [1:0] mode = 2'b00;
    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg        bias_ok = 1'b0;
    wire       en_pos, en_neg, pd;

    mode_logic dut (.cmp(cmp), .mode(mode), .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok),
                    .en_pos(en_pos), .en_neg(en_neg), .pd(pd));

    // CLOCK
    // 1 MHz. Inputs change 100 ns after a rising edge, outputs are read 100 ns
    // before the next one.
    always #500 clk = ~clk;

    // VECTORS
    // With +vectors=FILE the inputs and the outputs are written at every change, one
    // line per time step, for the transistor-level logic bench.
    integer vectors = 0;
    time written = 0;
    reg [8*256-1:0] vector_path;

    task write_vector;
        $fstrobe(vectors, "%0.3f %b %b %b %b %b %b %b %b %b", $realtime, cmp, mode[1], mode[0], clk, rst_n,
                 bias_ok, en_pos, en_neg, pd);
    endtask

    initial
        if ($value$plusargs("vectors=%s", vector_path)) begin
            vectors = $fopen(vector_path, "w");
            $fdisplay(vectors, "# ns cmp mode1 mode0 clk rst_n bias_ok en_pos en_neg pd");
            write_vector();
        end

    always @(cmp or mode or clk or rst_n or bias_ok or en_pos or en_neg or pd)
        if (vectors != 0 && $time != written) begin
            written = $time;
            write_vector();
        end

    integer failures = 0;
    integer checks = 0;
    reg [8*40-1:0] test_name;

    task edges(input integer count);
        integer k;
        for (k = 0; k < count; k = k + 1) begin
            @(posedge clk);
            #100;
        end
    endtask

    task expect(input exp_pos, input exp_neg, input exp_pd);
        begin
            #20;
            checks = checks + 1;
            if ({en_pos, en_neg, pd} !== {exp_pos, exp_neg, exp_pd}) begin
                failures = failures + 1;
                $display("FAIL %0s at %0t: en_pos en_neg pd = %b%b%b, expected %b%b%b",
                         test_name, $time, en_pos, en_neg, pd, exp_pos, exp_neg, exp_pd);
            end
        end
    endtask

    // Neither path is enabled in any of the next count cycles.
    task expect_off_for(input integer count);
        integer k;
        for (k = 0; k < count; k = k + 1) begin
            expect(1'b0, 1'b0, mode == 2'b11);
            edges(1);
        end
    endtask

    // The filter, with the synchroniser, needs six edges from a change of cmp to a
    // change of the selected path: two to synchronise and four equal samples.
    localparam LATENCY = 6;

    task settle_auto(input value);
        begin
            cmp = value;
            edges(LATENCY + 2);
        end
    endtask

    task expect_auto(input positive);
        expect(positive, ~positive, 1'b0);
    endtask

    task start_up;
        begin
            mode = 2'b00;
            cmp = 1'b0;
            bias_ok = 1'b1;
            rst_n = 1'b0;
            edges(2);
            rst_n = 1'b1;
        end
    endtask

    integer k;
    reg [1:0] from_mode, to_mode;

    initial begin
        // RESET
        test_name = "reset";
        edges(1);
        #200;
        expect(1'b0, 1'b0, 1'b0);
        bias_ok = 1'b1;
        cmp = 1'b1;
        edges(3);
        expect(1'b0, 1'b0, 1'b0);
        rst_n = 1'b1;

        // FIRST SELECTION AFTER RESET
        // Four samples are needed after the synchroniser, so no path for the first
        // LATENCY - 1 edges, and the positive path after LATENCY.
        test_name = "first selection";
        expect_off_for(LATENCY - 1);
        edges(1);
        expect_auto(1'b1);

        // FORCED MODES
        test_name = "force positive";
        mode = 2'b01;
        #10 expect(1'b1, 1'b0, 1'b0);
        cmp = 1'b0;
        edges(LATENCY + 2);
        expect(1'b1, 1'b0, 1'b0);
        test_name = "force negative";
        mode = 2'b10;
        #10 expect(1'b0, 1'b1, 1'b0);
        cmp = 1'b1;
        edges(LATENCY + 2);
        expect(1'b0, 1'b1, 1'b0);
        test_name = "power-down";
        mode = 2'b11;
        #10 expect(1'b0, 1'b0, 1'b1);
        edges(LATENCY + 2);
        expect(1'b0, 1'b0, 1'b1);

        // EVERY MODE CHANGE
        // After each change the outputs of the new mode hold within the same cycle,
        // except that auto waits for the filter when it comes out of power-down.
        test_name = "mode changes";
        for (k = 0; k < 16; k = k + 1) begin
            from_mode = k[3:2];
            to_mode = k[1:0];
            if (from_mode != to_mode) begin
                start_up();
                mode = from_mode;
                settle_auto(1'b1);
                mode = to_mode;
                #10;
                case (to_mode)
                    2'b00: if (from_mode == 2'b11) expect(1'b0, 1'b0, 1'b0);
                           else expect_auto(1'b1);
                    2'b01: expect(1'b1, 1'b0, 1'b0);
                    2'b10: expect(1'b0, 1'b1, 1'b0);
                    2'b11: expect(1'b0, 1'b0, 1'b1);
                endcase
                edges(LATENCY + 1);
                case (to_mode)
                    2'b00: expect_auto(1'b1);
                    2'b01: expect(1'b1, 1'b0, 1'b0);
                    2'b10: expect(1'b0, 1'b1, 1'b0);
                    2'b11: expect(1'b0, 1'b0, 1'b1);
                endcase
            end
        end

        // FILTER LENGTH
        // A run of three equal samples leaves the path alone, a run of four moves it.
        test_name = "three equal samples";
        start_up();
        settle_auto(1'b1);
        expect_auto(1'b1);
        cmp = 1'b0;
        edges(3);
        cmp = 1'b1;
        for (k = 0; k < 2 * LATENCY; k = k + 1) begin
            expect_auto(1'b1);
            edges(1);
        end
        test_name = "four equal samples";
        cmp = 1'b0;
        edges(4);
        cmp = 1'b1;
        edges(LATENCY - 5);
        expect_auto(1'b1);
        edges(1);
        expect_auto(1'b0);
        test_name = "four equal samples, back";
        edges(3);
        expect_auto(1'b0);
        edges(1);
        expect_auto(1'b1);

        // CHATTER
        // The comparator toggles at the clock rate, and then with runs of up to three.
        test_name = "chatter at the clock rate";
        start_up();
        settle_auto(1'b0);
        for (k = 0; k < 40; k = k + 1) begin
            cmp = ~cmp;
            edges(1);
            expect_auto(1'b0);
        end
        test_name = "chatter in short runs";
        cmp = 1'b0;
        for (k = 0; k < 60; k = k + 1) begin
            cmp = ~cmp;
            edges(1 + k % 3);
            expect_auto(1'b0);
        end
        cmp = 1'b0;
        edges(LATENCY);
        expect_auto(1'b0);

        // LEAVING POWER-DOWN
        // While powered down the comparator rests at the wrong level. In auto, with
        // bias_ok late, no path may be enabled until four samples of the real level
        // have been taken after bias_ok rises.
        test_name = "wake, negative cell voltage";
        start_up();
        settle_auto(1'b0);
        mode = 2'b11;
        bias_ok = 1'b0;
        cmp = 1'b1;
        edges(8);
        mode = 2'b00;
        expect_off_for(10);
        cmp = 1'b0;
        expect_off_for(3);
        bias_ok = 1'b1;
        expect_off_for(LATENCY);
        expect_auto(1'b0);

        test_name = "wake, positive cell voltage";
        start_up();
        settle_auto(1'b1);
        mode = 2'b11;
        bias_ok = 1'b0;
        cmp = 1'b0;
        edges(8);
        mode = 2'b00;
        expect_off_for(10);
        cmp = 1'b1;
        expect_off_for(3);
        bias_ok = 1'b1;
        expect_off_for(LATENCY);
        expect_auto(1'b1);

        // A comparator still wrong when bias_ok rises is followed once it turns.
        test_name = "wake, comparator late";
        start_up();
        settle_auto(1'b1);
        mode = 2'b11;
        bias_ok = 1'b0;
        cmp = 1'b0;
        edges(4);
        mode = 2'b00;
        bias_ok = 1'b1;
        edges(LATENCY);
        expect_auto(1'b0);
        cmp = 1'b1;
        edges(LATENCY);
        expect_auto(1'b1);

        // BIAS LOST IN AUTO
        test_name = "bias lost";
        start_up();
        settle_auto(1'b1);
        bias_ok = 1'b0;
        #10 expect(1'b0, 1'b0, 1'b0);
        edges(3);
        bias_ok = 1'b1;
        expect_off_for(LATENCY);
        expect_auto(1'b1);

        // RSTN IN EVERY MODE
        // Reset clears the filter and never touches the forced outputs.
        test_name = "reset in each mode";
        for (k = 0; k < 4; k = k + 1) begin
            start_up();
            settle_auto(1'b1);
            mode = k[1:0];
            rst_n = 1'b0;
            #10;
            case (k)
                0: expect(1'b0, 1'b0, 1'b0);
                1: expect(1'b1, 1'b0, 1'b0);
                2: expect(1'b0, 1'b1, 1'b0);
                3: expect(1'b0, 1'b0, 1'b1);
            endcase
            edges(2);
            rst_n = 1'b1;
            mode = 2'b00;
            expect_off_for(LATENCY);
            expect_auto(1'b1);
        end

        if (failures == 0 && checks > 0)
            $display("mode_logic tests: PASS, %0d checks", checks);
        else
            $display("mode_logic tests: FAIL, %0d of %0d checks failed", failures, checks);
        if (vectors != 0)
            #1 $fclose(vectors);
        $finish;
    end

endmodule
