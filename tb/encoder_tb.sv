// =============================================================================
// encoder_tb.sv  kf_encoder against the reference model vectors
// =============================================================================
// Each vector line gives the THERM word and the reset level driven in one
// cycle, and the code and valid that the model says the encoder holds
// LATENCY cycles later. A vector whose code or valid differs is a mismatch;
// the code is not judged where the model's valid is low.

`timescale 1ns/1ps

module encoder_tb;

    localparam real PERIOD      = 2.5;
    localparam int  LATENCY     = 2;
    localparam int  SHOWN       = 10;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [30:0] therm = '0;
    logic [4:0]  code;
    logic        valid;

    int          checked    = 0;
    int          mismatches = 0;

    kf_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code),
        .valid (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    `include "encoder_vectors.svh"

    // A mismatch is a wrong valid, or a wrong code while valid should be high.
    function automatic logic wrong(input logic [4:0] want_code, input logic want_valid);
        return valid !== want_valid || (want_valid && code !== want_code);
    endfunction

    initial begin
        string path;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        load(path);

        // reset over two edges, released with the first vector
        @(negedge clk);

        // Inputs change and outputs are compared at the falling edge, away
        // from the rising edge that loads the registers. Before the first
        // vector's output the pipeline still fills from reset, and valid
        // must be low.
        for (int cycle = 0; cycle < count + LATENCY; cycle++) begin
            @(negedge clk);
            if (cycle < LATENCY) begin
                if (wrong('0, 1'b0)) begin
                    mismatches++;
                    if (mismatches <= SHOWN)
                        $display("cycle %0d after release: valid %b while the pipeline fills, model 0",
                                 cycle, valid);
                end
            end else begin
                checked++;
                if (wrong(expected[cycle - LATENCY], valids[cycle - LATENCY])) begin
                    mismatches++;
                    if (mismatches <= SHOWN)
                        $display("vector %0d: therm %h rst_n %b gives code %0d valid %b, model code %0d valid %b",
                                 cycle - LATENCY, therms[cycle - LATENCY],
                                 resets[cycle - LATENCY], code, valid,
                                 expected[cycle - LATENCY], valids[cycle - LATENCY]);
                end
            end
            therm = cycle < count ? therms[cycle] : '0;
            rst_n = cycle < count ? resets[cycle] : 1'b1;
        end

        $display("mismatches = %0d", mismatches);
        $display("vectors = %0d", checked);
        $finish;
    end

endmodule
