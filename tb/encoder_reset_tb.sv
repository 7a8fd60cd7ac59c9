// =============================================================================
// encoder_reset_tb.sv  kf_encoder outputs known and valid right through reset
// =============================================================================

`timescale 1ns/1ps

module encoder_reset_tb;

    localparam real PERIOD    = 2.5;
    localparam real STEP      = 0.25;
    localparam int  SEED      = 17;
    localparam int  MAX_WORDS = 16384;
    localparam int  SHOWN     = 10;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'bx;
    logic [30:0] therm    = 'x;
    logic [4:0]  code;
    logic        valid;
    logic        checking = 1'b0;
    int          seed     = SEED;
    int          samples  = 0;
    int          unknown  = 0;
    int          errors   = 0;
    int          high     = 0;

    // model words and their codes, and the word driven now (-1: unknown)
    logic [30:0] words [MAX_WORDS];
    logic [4:0]  codes [MAX_WORDS];
    int          words_count = 0;
    int          driven = -1;

    // reference: rising edges since release, and the words in the pipeline
    int          edges  = 0;
    int          loaded = -1;
    int          held   = -1;
    logic        want_valid;

    kf_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code),
        .valid (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    `include "encoder_vectors.svh"

    // The model's vectors with valid high hold a word and its code.
    task automatic pick_words();
        for (int index = 0; index < count && words_count < MAX_WORDS; index++)
            if (valids[index]) begin
                words[words_count] = therms[index];
                codes[words_count] = expected[index];
                words_count++;
            end
        if (words_count == 0)
            $fatal(1, "no vectors with valid high");
    endtask

    // the encoder's pipeline as the model describes it
    always @(posedge clk or negedge rst_n)
        if (rst_n !== 1'b1) begin
            edges  <= 0;
            loaded <= -1;
            held   <= -1;
        end else begin
            edges  <= edges < 2 ? edges + 1 : 2;
            loaded <= driven;
            held   <= loaded;
        end

    assign want_valid = rst_n === 1'b1 && edges >= 2;

    // Output sampling. The unknown check takes every STEP; the value check
    // takes the points halfway between, which never meet a clock edge or an
    // input change.
    always #(STEP)
        if (checking) begin
            samples++;
            for (int b = 0; b < 5; b++)
                if (code[b] === 1'bx || code[b] === 1'bz)
                    unknown++;
        end

    initial begin
        #(STEP / 2);
        forever begin
            #(STEP);
            if (checking) begin
                if (want_valid)
                    high++;
                if (valid !== want_valid
                        || (want_valid && (held < 0 || code !== codes[held]))) begin
                    string wanted;
                    errors++;
                    if (!want_valid)
                        wanted = "not judged";
                    else if (held < 0)
                        wanted = "of an unknown word";
                    else
                        wanted = $sformatf("%0d", codes[held]);
                    if (errors <= SHOWN)
                        $display("%0t ps: rst_n %b valid %b code %0d, expected valid %b, code %s",
                                 $time, rst_n, valid, code, want_valid, wanted);
                end
            end
        end
    end

    task automatic drive_word();
        driven = {$random(seed)} % words_count;
        therm  = words[driven];
    endtask

    task automatic unknown_word();
        driven = -1;
        therm  = 'x;
    endtask

    task automatic random_inputs(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            drive_word();
        end
    endtask

    // Unknown inputs are held up to the release, so an input register
    // without reset would pass X to the code at the next edge.
    task automatic reset_pulse(input logic unknown_inputs);
        rst_n = 1'b0;
        #(0.05);
        checking = 1'b1;
        unknown_word();
        repeat (2) @(posedge clk);
        if (unknown_inputs)
            repeat (2) @(negedge clk);
        else
            random_inputs(2);
        #(0.3);
        drive_word();
        rst_n = 1'b1;
        random_inputs(4);
    endtask

    initial begin
        string path;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        load(path);
        pick_words();

        // power-up reset with unknown inputs
        #(0.2);
        reset_pulse(1'b1);

        // run, then a second reset between edges
        random_inputs(3);
        #(0.6);
        reset_pulse(1'b0);

        // run, then a reset pulse that ends before the next rising edge
        random_inputs(3);
        #(0.2);
        rst_n = 1'b0;
        #(0.8);
        rst_n = 1'b1;
        random_inputs(4);

        if (samples == 0 || high == 0)
            $fatal(1, "no output samples were checked with valid high");
        $display("unknown_bits = %0d", unknown);
        $display("valid_errors = %0d", errors);
        $finish;
    end

endmodule
