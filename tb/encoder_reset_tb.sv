// =============================================================================
// encoder_reset_tb.sv  kf_encoder outputs through resets and late clocks
// =============================================================================

`timescale 1ns/1ps

module encoder_reset_tb;

    localparam real PERIOD      = 2.5;
    localparam real STEP        = 0.25;
    localparam real THERM_DELAY = 0.5;
    localparam int  VALID_EDGE  = 3;
    localparam int  SEED        = 17;
    localparam int  MAX_WORDS   = 16384;
    localparam int  SHOWN       = 10;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'bx;
    logic [30:0] therm    = 'x;
    logic [4:0]  code;
    logic        valid;
    logic        checking = 1'b0;
    logic        powered  = 1'b0;
    int          seed     = SEED;
    int          samples  = 0;
    int          unknown  = 0;
    int          errors   = 0;
    int          high     = 0;
    int          releases = 0;
    int          rises    = 0;

    // model words and their codes, and the word on THERM now (-1: unknown)
    logic [30:0] words [MAX_WORDS];
    logic [4:0]  codes [MAX_WORDS];
    int          words_count = 0;
    int          driven = -1;

    // reference: rising edges since release, and the words the last two took
    int          edges  = 0;
    int          newest = -1;
    int          older  = -1;
    logic        want_valid;
    logic        was_valid = 1'b0;

    kf_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code),
        .valid (valid)
    );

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

    // ------------------------------------------------------------------------
    // Latches and reference
    // ------------------------------------------------------------------------

    // The SR latches give the conversion sampled at a rising edge
    // THERM_DELAY after it. Until their first clock edge after power-up,
    // and while the converter is unpowered, THERM is unknown.
    always @(posedge clk)
        #(THERM_DELAY)
            if (powered) begin
                driven = {$random(seed)} % words_count;
                therm  = words[driven];
            end else begin
                driven = -1;
                therm  = 'x;
            end

    task automatic power_down();
        powered = 1'b0;
        driven  = -1;
        therm   = 'x;
    endtask

    // The valid code two edges on is the word taken at the edge between.
    always @(posedge clk or negedge rst_n)
        if (rst_n !== 1'b1) begin
            edges  <= 0;
            newest <= -1;
            older  <= -1;
        end else begin
            edges  <= edges < VALID_EDGE ? edges + 1 : VALID_EDGE;
            newest <= driven;
            older  <= newest;
        end

    assign want_valid = rst_n === 1'b1 && edges >= VALID_EDGE;

    // ------------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------------
    // The unknown check takes every STEP. The value check takes the points
    // halfway between, which never meet a clock edge, a THERM change or a
    // reset change, because every one of them is placed on the STEP grid or
    // off it by less than a quarter STEP.

    always #(STEP)
        if (checking) begin
            samples++;
            for (int b = 0; b < 5; b++)
                if (code[b] === 1'bx || code[b] === 1'bz)
                    unknown++;
            if (valid === 1'bx || valid === 1'bz)
                unknown++;
        end

    initial begin
        #(STEP / 2);
        forever begin
            #(STEP);
            if (checking) begin
                logic [4:0] wanted;
                wanted = want_valid && older >= 0 ? codes[older] : '0;
                if (want_valid)
                    high++;
                if (want_valid && !was_valid)
                    rises++;
                was_valid = want_valid;
                if (valid !== want_valid || code !== wanted || (want_valid && older < 0)) begin
                    string shown;
                    errors++;
                    if (want_valid && older < 0)
                        shown = "of an unknown word";
                    else
                        shown = $sformatf("%b", wanted);
                    if (errors <= SHOWN)
                        $display("%0t ps: rst_n %b valid %b code %b, expected valid %b, code %s",
                                 $realtime, rst_n, valid, code, want_valid, shown);
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------
    // Each task starts and ends on the STEP grid.

    task automatic toggle(input int halves);
        repeat (halves) begin
            #(PERIOD / 2);
            clk = ~clk;
        end
    endtask

    task automatic pause(input int steps);
        #(steps * STEP);
    endtask

    // rst_n changes offset ns into the first of the given steps.
    task automatic set_reset(input logic level, input real offset, input int steps);
        #(offset);
        rst_n = level;
        if (level)
            releases++;
        #(steps * STEP - offset);
    endtask

    initial begin
        string path;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        load(path);
        pick_words();

        // power-up: CLK stopped low through the release and started 3
        // periods later, THERM unknown until the first edge
        pause(1);
        set_reset(1'b0, 0.05, 1);
        checking = 1'b1;
        pause(8);
        powered = 1'b1;
        set_reset(1'b1, 0.2, 30);
        toggle(20);

        // CLK gated low, powered down and reset over the gap, started 2
        // periods after the release
        pause(10);
        power_down();
        set_reset(1'b0, 0.05, 12);
        powered = 1'b1;
        set_reset(1'b1, 0.2, 20);
        toggle(16);

        // CLK stopped high, reset with THERM unknown and released, so the
        // first change after the restart is a falling edge
        toggle(1);
        pause(6);
        power_down();
        set_reset(1'b0, 0.2, 8);
        powered = 1'b1;
        set_reset(1'b1, 0.05, 16);
        toggle(17);

        // CLK running, THERM unknown through a reset released between edges,
        // so the first edge after the release takes an unknown word
        fork
            toggle(24);
            begin
                pause(18);
                power_down();
                set_reset(1'b0, 0.05, 10);
                set_reset(1'b1, 0.05, 1);
                powered = 1'b1;
            end
        join

        // CLK running with known words, a reset between edges and a pulse
        // that ends before the next rising edge
        fork
            toggle(32);
            begin
                pause(11);
                set_reset(1'b0, 0.2, 11);
                set_reset(1'b1, 0.05, 34);
                set_reset(1'b0, 0.2, 3);
                set_reset(1'b1, 0.05, 1);
            end
        join
        toggle(10);

        if (samples == 0 || high == 0)
            $fatal(1, "no output samples were checked with valid high");
        if (rises != releases)
            $fatal(1, "valid was expected to rise %0d times after %0d releases", rises, releases);
        $display("unknown_bits = %0d", unknown);
        $display("valid_errors = %0d", errors);
        $finish;
    end

endmodule
