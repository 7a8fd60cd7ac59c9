// =============================================================================
// kf_encoder.sv  bubble-correcting thermometer to binary encoder
// =============================================================================

`timescale 1ns/1ps

module kf_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [30:0] therm,
    output logic [4:0]  code,
    output logic        valid
);

    logic [30:0] therm_q;
    logic [30:0] below;
    logic [30:0] above;
    logic [31:0] clean;
    logic [4:0]  binary;
    logic        loaded;

    // input register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            therm_q <= '0;
        else
            therm_q <= therm;

    // neighbours, a one below the bottom and a zero above the top
    assign below = {therm_q[29:0], 1'b1};
    assign above = {1'b0, therm_q[30:1]};

    // three-input majority removes single bubbles, zero above the top
    assign clean = {1'b0, (below & therm_q) | (therm_q & above) | (below & above)};

    // thermometer to binary
    // Each bit is an OR of count windows, and the window from low to
    // low + 2^b - 1 is one AND of two clean bits. A ones count of 31 bits
    // synthesised to about 4 ns at the slow library, too deep for 2.5 ns.
    always_comb begin
        binary = '0;
        for (int b = 0; b < 5; b++)
            for (int low = 1; low < 32; low++)
                if (low % (2 << b) == 1 << b)
                    binary[b] = binary[b] | (clean[low - 1] & ~clean[low + (1 << b) - 1]);
    end

    // output register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else
            code <= binary;

    // valid: low through reset and until code holds a real conversion. The
    // first edge after release loads therm_q with one (loaded), the second
    // loads code from it (valid). Code is 0 while valid is low and means
    // nothing then; 0 would read as the deepest droop.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            loaded <= 1'b0;
            valid  <= 1'b0;
        end else begin
            loaded <= 1'b1;
            valid  <= loaded;
        end

endmodule
