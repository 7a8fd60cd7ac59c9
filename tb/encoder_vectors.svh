// =============================================================================
// encoder_vectors.svh  vector file of the encoder model, read into arrays
// =============================================================================

    localparam int  MAX_VECTORS = 16384;

    logic [30:0] therms   [MAX_VECTORS];
    logic        resets   [MAX_VECTORS];
    logic [4:0]  expected [MAX_VECTORS];
    logic        valids   [MAX_VECTORS];
    int          count = 0;

    // one line a cycle: therm rst_n code valid, in hex
    task automatic load(input string path);
        int          file;
        int          fields;
        logic [30:0] word;
        logic [3:0]  level;
        logic [4:0]  value;
        logic [3:0]  flag;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open vector file %s", path);
        fields = $fscanf(file, "%h %h %h %h\n", word, level, value, flag);
        while (fields != -1) begin
            if (fields != 4 || $isunknown(word) || $isunknown(level) || $isunknown(value)
                    || $isunknown(flag) || level > 1 || flag > 1)
                $fatal(1, "%s: vector %0d is not four hex numbers (therm rst_n code valid)",
                       path, count + 1);
            if (count == MAX_VECTORS)
                $fatal(1, "%s: more than %0d vectors", path, MAX_VECTORS);
            therms[count]   = word;
            resets[count]   = level[0];
            expected[count] = value;
            valids[count]   = flag[0];
            count++;
            fields = $fscanf(file, "%h %h %h %h\n", word, level, value, flag);
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "%s: no vectors", path);
    endtask
