// Control register of the Rietra attenuator. The code comes from a 3-wire serial port
// (SCLK, SDI, LE; D4 first, sampled on the rising SCLK edge) or from the parallel pins P,
// chosen by PS (high takes P). D changes only on the rising edge of LE, so all five bits
// switch together, and RST_N sets code 31 (15.5 dB) at once to protect the receiver.

module rietra_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       le,
    input  logic       ps,
    input  logic [4:0] p,
    input  logic       rst_n,
    output logic [4:0] d
);

    logic [4:0] shift;

    // serial shift register
    // It resets to 31 as well, so an LE with nothing shifted in keeps the attenuator at 15.5 dB.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shift <= 5'd31;
        else
            shift <= {shift[3:0], sdi};
    end

    // output latch
    always_ff @(posedge le or negedge rst_n) begin
        if (!rst_n)
            d <= 5'd31;
        else
            d <= ps ? p : shift;
    end

endmodule
