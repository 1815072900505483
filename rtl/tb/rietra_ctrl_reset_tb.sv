// Reset test of rietra_ctrl: every input starts unknown or floating, and each bit of D that is X or Z during
// and after reset is counted. It prints "reset_unknowns = N" at its end.

`timescale 1ns / 1ps

module rietra_ctrl_reset_tb;

    localparam integer WATCHDOG_NS = 100_000;

    logic       sclk = 1'bx;
    logic       sdi = 1'bz;
    logic       le = 1'bx;
    logic       ps = 1'bz;
    logic [4:0] p = 5'bxzxzx;
    logic       rst_n = 1'bx;
    wire  [4:0] d;

    integer unknowns = 0;
    integer instants = 0;

    rietra_ctrl dut (.sclk, .sdi, .le, .ps, .p, .rst_n, .d);

    task automatic sample(input string instant);
        integer count = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (d[bit_index] === 1'bx || d[bit_index] === 1'bz)
                count += 1;
        instants += 1;
        unknowns += count;
        if (count != 0)
            $display("UNKNOWN at %0t: %s: D = %b", $realtime, instant, d);
    endtask

    initial begin : watchdog
        #(WATCHDOG_NS);
        $fatal(1, "the reset test did not end within %0d ns", WATCHDOG_NS);
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #10;

        // reset with every other input unknown or floating
        rst_n = 1'b0;
        #1 sample("RST_N falls, other inputs unknown");
        #9 sample("RST_N low, other inputs unknown");

        // unknown clock and latch edges in reset
        sclk = 1'b1;
        le = 1'b1;
        #10 sample("SCLK and LE rise from unknown in reset");
        sclk = 1'bz;
        le = 1'bx;
        ps = 1'bx;
        #10 sample("SCLK and LE unknown again in reset");
        sclk = 1'b1;
        le = 1'b1;
        #10 sample("SCLK and LE rise again in reset");

        // inputs become known while RST_N is low
        sclk = 1'b0;
        sdi = 1'b0;
        le = 1'b0;
        ps = 1'b0;
        p = 5'd0;
        #10 sample("inputs known, RST_N low");

        // release without LE
        rst_n = 1'b1;
        #1 sample("RST_N rises, no LE");
        #100 sample("100 ns after release, no LE");

        // first LE takes the shift register, reset with unknown SDI and SCLK
        le = 1'b1;
        #10 sample("first LE after release, serial source");
        le = 1'b0;
        #10 sample("LE low again");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
