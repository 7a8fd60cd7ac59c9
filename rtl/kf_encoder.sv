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
    logic        started;
    logic        loaded;

    // input register
    // The first edge after release takes THERM as the SR latches held it
    // before that edge, which is their power-up state when CLK starts after
    // the release. It loads zeros instead, so no unknown or half-level word
    // enters the pipeline.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            therm_q <= '0;
        else
            therm_q <= therm & {31{started}};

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

    // valid: low through reset and until code holds a conversion sampled
    // after the release. The first edge after release is dropped (started),
    // the second loads therm_q with the conversion sampled at the first
    // (loaded) and the third loads code from it (valid). Code is 0 while
    // valid is low; 0 would read as the deepest droop.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            started <= 1'b0;
            loaded  <= 1'b0;
            valid   <= 1'b0;
        end else begin
            started <= 1'b1;
            loaded  <= started;
            valid   <= loaded;
        end

endmodule
