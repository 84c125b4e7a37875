// ==============================================================================
// tune_reg_tb.sv  Self-checking testbench of tune_reg
// ==============================================================================

`timescale 1ns / 1ps

module tune_reg_tb;

    localparam int  CYCLES      = 4000;
    localparam int  SEED        = 1729;
    localparam real PERIOD      = 20.0;
    localparam int  REPORT_MAX  = 10;

    // The reset code is written here on its own and never taken from the RTL,
    // so a changed reset value in tune_reg fails the comparison.
    localparam logic [3:0] EXPECTED_RESET = 4'b0110;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       load;
    logic [3:0] d;
    wire  [3:0] code;

    logic [3:0] expected;
    int         seed                = SEED;
    int         checks              = 0;
    int         failures            = 0;
    int         unknown_after_reset = 0;
    int         resets              = 0;
    bit         reset_seen          = 1'b0;
    realtime    last_clock_edge     = -1.0;
    realtime    last_reset_edge     = -1.0;

    tune_reg dut (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .d     (d),
        .code  (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ---- checks --------------------------------------------------------------

    task automatic check(input string where);
        checks++;
        if (reset_seen && (^code === 1'bx)) begin
            unknown_after_reset++;
            if (unknown_after_reset <= REPORT_MAX)
                $display("unknown code %b %s at %0t", code, where, $time);
        end
        if (code !== expected) begin
            failures++;
            if (failures <= REPORT_MAX)
                $display("code %b, expected %b %s at %0t", code, expected, where, $time);
        end
    endtask

    always @(posedge clk)
        last_clock_edge = $realtime;

    // Every bit must move on a clock edge or on the reset edge, never between.
    always @(code) begin
        if (reset_seen && $realtime != last_clock_edge && $realtime != last_reset_edge) begin
            failures++;
            if (failures <= REPORT_MAX)
                $display("code moved to %b away from a clock or reset edge at %0t", code, $time);
        end
    end

    // ---- reference model -----------------------------------------------------

    task automatic clock_edge();
        @(posedge clk);
        if (rst_n === 1'b0)
            expected = EXPECTED_RESET;
        else if (load === 1'b1)
            expected = d;
        else if (load !== 1'b0)
            expected = 4'bx;
        #1;
        check("after a clock edge");
    endtask

    task automatic assert_reset(input real offset);
        #(offset);
        reset_seen      = 1'b1;
        last_reset_edge = $realtime;
        rst_n           = 1'b0;
        expected        = EXPECTED_RESET;
        resets++;
        #0.5;
        check("after reset");
    endtask

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // ---- stimulus ------------------------------------------------------------

    initial begin
        rst_n    = 1'b1;
        load     = 1'bx;
        d        = 4'bxxxx;
        expected = 4'bxxxx;

        // Reset with unknown inputs, then held over clock edges with load high.
        assert_reset(3.0);
        repeat (3) begin
            @(negedge clk);
            load = 1'b1;
            d    = draw(16);
            clock_edge();
        end
        @(negedge clk);
        #(2.0);
        rst_n = 1'b1;
        load  = 1'b0;
        d     = draw(16);
        #0.5;
        check("after reset release");
        repeat (2)
            clock_edge();

        // Random loads, codes and asynchronous resets.
        repeat (CYCLES) begin
            @(negedge clk);
            load = draw(2);
            d    = draw(16);
            if (draw(16) == 0) begin
                assert_reset(1.0 + draw(8));
                repeat (draw(3)) begin
                    @(negedge clk);
                    load = draw(2);
                    d    = draw(16);
                    clock_edge();
                end
                @(negedge clk);
                #(1.0 + draw(8));
                rst_n = 1'b1;
                #0.5;
                check("after reset release");
            end
            clock_edge();
        end

        $display("checks = %0d", checks);
        $display("resets = %0d", resets);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
