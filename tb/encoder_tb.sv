// =============================================================================
// encoder_tb.sv  kf_encoder against the reference model vectors
// =============================================================================

`timescale 1ns/1ps

module encoder_tb;

    localparam real PERIOD      = 2.5;
    localparam int  LATENCY     = 2;
    localparam int  MAX_VECTORS = 16384;
    localparam int  SHOWN       = 10;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [30:0] therm = '0;
    logic [4:0]  code;

    logic [30:0] therms   [MAX_VECTORS];
    logic [4:0]  expected [MAX_VECTORS];
    int          count      = 0;
    int          checked    = 0;
    int          mismatches = 0;

    kf_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // vector file
    task automatic load(input string path);
        int          file;
        int          fields;
        logic [30:0] word;
        logic [4:0]  value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open vector file %s", path);
        fields = $fscanf(file, "%h %h\n", word, value);
        while (fields != -1) begin
            if (fields != 2 || $isunknown(word) || $isunknown(value))
                $fatal(1, "%s: vector %0d is not two hex numbers", path, count + 1);
            if (count == MAX_VECTORS)
                $fatal(1, "%s: more than %0d vectors", path, MAX_VECTORS);
            therms[count]   = word;
            expected[count] = value;
            count++;
            fields = $fscanf(file, "%h %h\n", word, value);
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "%s: no vectors", path);
    endtask

    initial begin
        string path;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        load(path);

        // reset over two edges
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Inputs change and outputs are compared at the falling edge, away
        // from the rising edge that loads both registers.
        for (int cycle = 0; cycle < count + LATENCY; cycle++) begin
            @(negedge clk);
            if (cycle >= LATENCY) begin
                checked++;
                if (code !== expected[cycle - LATENCY]) begin
                    mismatches++;
                    if (mismatches <= SHOWN)
                        $display("vector %0d: therm %h gives code %0d, model %0d",
                                 cycle - LATENCY, therms[cycle - LATENCY], code,
                                 expected[cycle - LATENCY]);
                end
            end
            therm = cycle < count ? therms[cycle] : '0;
        end

        $display("mismatches = %0d", mismatches);
        $display("vectors = %0d", checked);
        $finish;
    end

endmodule
