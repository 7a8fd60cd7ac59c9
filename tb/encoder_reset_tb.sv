// =============================================================================
// encoder_reset_tb.sv  kf_encoder outputs known through reset
// =============================================================================

`timescale 1ns/1ps

module encoder_reset_tb;

    localparam real PERIOD = 2.5;
    localparam real STEP   = 0.25;
    localparam int  SEED   = 17;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'bx;
    logic [30:0] therm    = 'x;
    logic [4:0]  code;
    logic        checking = 1'b0;
    int          seed     = SEED;
    int          samples  = 0;
    int          unknown  = 0;

    kf_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // output sampling
    always #(STEP)
        if (checking) begin
            samples++;
            for (int b = 0; b < 5; b++)
                if (code[b] === 1'bx || code[b] === 1'bz)
                    unknown++;
        end

    task automatic random_inputs(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            therm = $random(seed);
        end
    endtask

    // Unknown inputs are held up to the release, so an input register
    // without reset would pass X to the code at the next edge.
    task automatic reset_pulse(input logic unknown_inputs);
        rst_n = 1'b0;
        #(0.05);
        checking = 1'b1;
        therm = 'x;
        repeat (2) @(posedge clk);
        if (unknown_inputs)
            repeat (2) @(negedge clk);
        else
            random_inputs(2);
        #(0.3);
        therm = $random(seed);
        rst_n = 1'b1;
        random_inputs(4);
    endtask

    initial begin
        // power-up reset with unknown inputs
        #(0.2);
        reset_pulse(1'b1);

        // run, then a second reset between edges
        random_inputs(3);
        #(0.6);
        reset_pulse(1'b0);

        if (samples == 0)
            $fatal(1, "no output samples were checked");
        $display("unknown_bits = %0d", unknown);
        $finish;
    end

endmodule
