// Self-checking bench of rietra_ctrl: serial and parallel codes, LE placement, PS, P and reset, against a
// reference model kept by the driving tasks. It prints "checks = N" and "failures = N" at its end.

`timescale 1ns / 1ps

module rietra_ctrl_tb;

    // 3-wire port timing: 10 MHz SCLK, SDI set up 20 ns before the rising edge and held 20 ns after it,
    // LE raised 60 ns after the last falling SCLK edge and held high for 50 ns
    localparam realtime SCLK_PERIOD = 100.0;
    localparam realtime SDI_SETUP = 20.0;
    localparam realtime SDI_HOLD = 20.0;
    localparam realtime LE_LEAD = 30.0;
    localparam realtime LE_WIDTH = 50.0;
    localparam realtime SETTLE = 5.0;
    localparam integer RANDOM_CODES = 64;
    localparam integer WATCHDOG_NS = 1_000_000;

    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       le = 1'b0;
    logic       ps = 1'b0;
    logic [4:0] p = 5'd0;
    logic       rst_n = 1'b1;
    wire  [4:0] d;

    rietra_ctrl dut (.sclk, .sdi, .le, .ps, .p, .rst_n, .d);

    // Reference model, from the port table: every bit sampled since reset, newest in bit 0, with ones
    // before it because reset fills the shift register with code 31.
    logic [31:0] sampled = '1;
    logic [4:0]  model_d = 5'd31;
    logic        model_in_reset = 1'b0;

    integer checks = 0;
    integer failures = 0;
    integer seed = 20261225;
    realtime d_may_move_at = -1.0;
    logic monitoring = 1'b0;

    function automatic logic [4:0] serial_code();
        return sampled[4:0];
    endfunction

    task automatic fail(input string what);
        failures += 1;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    task automatic check(input string what);
        checks += 1;
        if (d !== model_d)
            fail($sformatf("%s: D = %b, model %b", what, d, model_d));
    endtask

    // directed cases also hold the model to a value worked out by hand
    task automatic check_code(input string what, input logic [4:0] code);
        checks += 1;
        if (d !== code || model_d !== code)
            fail($sformatf("%s: D = %b, model %b, expected %b", what, d, model_d, code));
    endtask

    // D may move only when LE rises or RST_N falls
    always @(d)
        if (monitoring && $realtime != d_may_move_at)
            fail($sformatf("D moved to %b with no rising LE edge and no reset", d));

    // SDI carries the complement outside its setup and hold window, so that a register sampling on the
    // falling SCLK edge takes the wrong bit.
    task automatic send_bit(input logic value);
        sdi = value;
        #(SDI_SETUP);
        sclk = 1'b1;
        if (!model_in_reset)
            sampled = {sampled[30:0], value};
        #(SDI_HOLD);
        sdi = ~value;
        #(SCLK_PERIOD / 2 - SDI_HOLD);
        sclk = 1'b0;
        #(SCLK_PERIOD / 2 - SDI_SETUP);
        check("D held while shifting");
    endtask

    task automatic send_code(input logic [4:0] code);
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            send_bit(code[bit_index]);
    endtask

    task automatic latch();
        #(LE_LEAD);
        check("D held before LE");
        d_may_move_at = $realtime;
        le = 1'b1;
        if (!model_in_reset)
            model_d = ps ? p : serial_code();
        #(SETTLE);
        check("D after the rising LE edge");
        #(LE_WIDTH - SETTLE);
        le = 1'b0;
        #(SETTLE);
        check("D held after the falling LE edge");
        #(LE_LEAD - SETTLE);
    endtask

    task automatic reset_on();
        d_may_move_at = $realtime;
        rst_n = 1'b0;
        model_in_reset = 1'b1;
        sampled = '1;
        model_d = 5'd31;
        #(SETTLE);
        check_code("D in reset", 5'd31);
    endtask

    task automatic reset_off();
        rst_n = 1'b1;
        model_in_reset = 1'b0;
        #(SETTLE);
        check_code("D after reset release", 5'd31);
    endtask

    task automatic serial(input logic [4:0] code);
        ps = 1'b0;
        send_code(code);
        latch();
        check_code($sformatf("serial code %0d", code), code);
    endtask

    task automatic parallel(input logic [4:0] code);
        ps = 1'b1;
        p = code;
        #(SETTLE);
        check("D held as P changes with LE low");
        latch();
        check_code($sformatf("parallel code %0d", code), code);
    endtask

    initial begin : watchdog
        #(WATCHDOG_NS);
        $fatal(1, "the bench did not end within %0d ns", WATCHDOG_NS);
    end

    initial begin : stimulus
        logic [4:0] code;
        logic [4:0] other;

        $timeformat(-9, 0, " ns", 0);

        // power-up reset
        #(SCLK_PERIOD);
        reset_on();
        reset_off();
        monitoring = 1'b1;

        // LE with nothing shifted keeps code 31
        latch();
        check_code("LE with nothing shifted", 5'd31);

        // serial: directed codes
        serial(5'd0);
        serial(5'd31);
        serial(5'd0);
        send_bit(1'b1);
        send_bit(1'b0);
        send_bit(1'b0);
        send_bit(1'b0);
        send_bit(1'b0);
        latch();
        check_code("serial 1, 0, 0, 0, 0", 5'd16);

        // serial: every single bit, and every single zero
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            serial(5'd1 << bit_index);
            serial(~(5'd1 << bit_index));
        end

        // serial: fixed-seed random codes
        for (int count = 0; count < RANDOM_CODES; count++)
            serial($random(seed));

        // parallel: directed, single bits and random codes
        parallel(5'd0);
        parallel(5'd31);
        parallel(5'd16);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            parallel(5'd1 << bit_index);
        for (int count = 0; count < RANDOM_CODES; count++)
            parallel($random(seed));

        // P changes while LE is low, and while LE is high after its edge: D holds
        ps = 1'b1;
        p = 5'd5;
        latch();
        check_code("parallel code 5", 5'd5);
        for (int count = 0; count < 8; count++) begin
            p = $random(seed);
            #(SETTLE);
            check("D held as P changes with LE low");
        end
        p = 5'd9;
        d_may_move_at = $realtime;
        le = 1'b1;
        model_d = p;
        #(SETTLE);
        check_code("parallel code 9", 5'd9);
        p = 5'd22;
        #(SETTLE);
        check_code("D held as P changes with LE high", 5'd9);
        le = 1'b0;
        #(SETTLE);
        check_code("D held after LE falls with P changed", 5'd9);

        // LE in the middle of a shift: D takes the last five bits shifted, and moves at LE only
        serial(5'b10110);
        send_bit(1'b0);
        send_bit(1'b1);
        send_bit(1'b1);
        latch();
        check_code("LE after three bits of a shift", 5'b10011);
        send_bit(1'b0);
        send_bit(1'b1);
        check_code("D held after the shift goes on", 5'b10011);
        latch();
        check_code("LE after the shift completes", 5'b01101);

        // more than five SCLK edges before LE
        for (int count = 0; count < 8; count++) begin
            code = $random(seed);
            other = $random(seed);
            ps = 1'b0;
            send_code(other);
            send_bit(other[0] ^ 1'b1);
            send_bit(1'b1);
            send_code(code);
            latch();
            check_code($sformatf("code %0d after twelve SCLK edges", code), code);
        end
        ps = 1'b0;
        send_code(5'b00111);
        send_bit(1'b1);
        send_bit(1'b0);
        send_bit(1'b0);
        latch();
        check_code("eight SCLK edges before LE", 5'b11100);

        // PS changing without LE: D holds
        serial(5'd12);
        p = 5'd19;
        ps = 1'b1;
        #(SETTLE);
        check_code("D held as PS rises with LE low", 5'd12);
        ps = 1'b0;
        #(SETTLE);
        check_code("D held as PS falls with LE low", 5'd12);

        // PS changing with LE: D follows the selected source, and the shift register keeps its code
        ps = 1'b1;
        latch();
        check_code("PS high then LE takes P", 5'd19);
        ps = 1'b0;
        #(SETTLE);
        check_code("D held as PS falls before LE", 5'd19);
        latch();
        check_code("PS low then LE takes the shift register", 5'd12);
        ps = 1'b1;
        #(SETTLE);
        check("D held as PS rises before LE");
        latch();
        check_code("PS high again then LE takes P", 5'd19);

        // reset during a shift: code 31 at once, the partial code is lost
        serial(5'd6);
        ps = 1'b0;
        send_bit(1'b0);
        send_bit(1'b1);
        sdi = 1'b0;
        #(SDI_SETUP);
        reset_on();
        reset_off();
        latch();
        check_code("LE after a reset during a shift", 5'd31);
        serial(5'd6);
        send_bit(1'b0);
        send_bit(1'b0);
        reset_on();
        reset_off();
        send_bit(1'b0);
        send_bit(1'b1);
        latch();
        check_code("two bits shifted after a reset", 5'b11101);

        // SCLK and LE are ignored while RST_N is low
        serial(5'd10);
        reset_on();
        send_code(5'd3);
        latch();
        check_code("LE while RST_N is low", 5'd31);
        reset_off();
        latch();
        check_code("LE after a reset that swallowed a shift", 5'd31);

        // reset while LE is high: code 31, and no capture as RST_N rises with LE still high
        serial(5'd4);
        ps = 1'b1;
        p = 5'd8;
        #(LE_LEAD);
        d_may_move_at = $realtime;
        le = 1'b1;
        model_d = p;
        #(SETTLE);
        check_code("parallel code 8 with LE high", 5'd8);
        reset_on();
        reset_off();
        check_code("RST_N released with LE high", 5'd31);
        le = 1'b0;
        #(SETTLE);
        check_code("LE falls after the reset", 5'd31);
        #(LE_LEAD);
        latch();
        check_code("next LE takes P", 5'd8);
        ps = 1'b0;
        latch();
        check_code("next LE with PS low takes the reset shift register", 5'd31);

        // reset while LE is high in serial mode
        serial(5'd21);
        send_code(5'd14);
        #(LE_LEAD);
        d_may_move_at = $realtime;
        le = 1'b1;
        model_d = serial_code();
        #(SETTLE);
        check_code("serial code 14 with LE high", 5'd14);
        reset_on();
        reset_off();
        le = 1'b0;
        #(SETTLE);
        check_code("LE falls after a serial reset", 5'd31);
        #(LE_LEAD);
        serial(5'd14);

        monitoring = 1'b0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
