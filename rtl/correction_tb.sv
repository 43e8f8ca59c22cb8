`timescale 1ns / 1ps

// Self-checking testbench of the correction logic on a vector file (+vectors=PATH).
// Every stage's bits change SETTLE after its strobe edge, as the comparators do, and every
// code is checked half a cycle after it is registered. With +reset it is the reset test instead.
module correction_tb;

    localparam real PERIOD = 100.0;
    localparam real SETTLE = 5.0;
    localparam int LATENCY = 4;
    localparam int MAXIMUM = 4096;

    // rising edge of the cycle that takes sample 0, with two clock cycles of reset before it
    localparam real START = 250.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] dec = 'x;
    logic [7:0]  code;

    correction dut (.clk(clk), .rst_n(rst_n), .dec(dec), .code(code));

    logic [14:0] words [MAXIMUM];
    int          expected [MAXIMUM];
    int          count = 0;
    int          failures = 0;
    int          unknown = 0;
    bit          reset_test;
    string       path;

    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // reset is released in the high phase of cycle 0, as in the converter decks, or with
    // +early_release in the low phase before it
    function automatic real release_time();
        return $test$plusargs("early_release") ? START - 30.0 : START + 20.0;
    endfunction

    initial begin
        #(release_time());
        rst_n = 1'b1;
    end

    // read the vectors, refusing anything but 15 decision bits and a code per row
    task automatic read_vectors(input string name);
        int          file;
        string       line;
        string       token;
        int          value;
        logic [14:0] word;
        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", name);
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            if ($sscanf(line, "%s %d", token, value) != 2 || token.len() != 15)
                $fatal(1, "%s: garbled row '%s'", name, line);
            if ($sscanf(token, "%b", word) != 1 || ^word === 1'bx || value < 0 || value > 255)
                $fatal(1, "%s: garbled row '%s'", name, line);
            if (count == MAXIMUM)
                $fatal(1, "%s: more than %0d rows", name, MAXIMUM);
            words[count] = word;
            expected[count] = value;
            count++;
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "%s: no vectors", name);
    endtask

    // Group g is stage g + 1, or the flash for g = 6. It strobes (g + 1) half cycles after the
    // rising edge that starts its sample, and its bits stay unknown until the first strobe.
    task automatic drive(input int group);
        int lsb = 2 * group;
        int width = (group == 6) ? 3 : 2;
        #(START + (group + 1) * PERIOD / 2 + SETTLE);
        for (int sample = 0; sample < count; sample++) begin
            for (int bit_index = lsb; bit_index < lsb + width; bit_index++)
                dec[bit_index] = words[sample][bit_index];
            #(PERIOD);
        end
    endtask

    // The reset test counts every falling edge from the release to the end of the run at which
    // code has an X or Z bit. We take the case where the comparators have not strobed before
    // the release: dec stays unknown until each stage's first strobe of sample 0, the first one
    // whose stage 1 strobes after the release. The codes registered before sample 0 reaches the
    // add hold no complete sample, but they must be known values too.
    initial begin
        reset_test = $test$plusargs("reset");
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=PATH");
        read_vectors(path);

        fork
            drive(0);
            drive(1);
            drive(2);
            drive(3);
            drive(4);
            drive(5);
            drive(6);
        join_none

        #(release_time() - $realtime);
        @(negedge clk);
        while ($realtime < START + (count + LATENCY + 0.5) * PERIOD) begin
            if (^code === 1'bx)
                unknown++;
            @(negedge clk);
        end

        if (reset_test) begin
            $display("unknown_outputs = %0d", unknown);
        end else begin
            $display("samples = %0d", count);
            $display("failures = %0d", failures);
        end
        $finish;
    end

    // code of sample n, half a cycle after rising edge n + LATENCY
    initial begin
        #(START + (LATENCY + 0.5) * PERIOD);
        for (int sample = 0; sample < count; sample++) begin
            if (code !== expected[sample][7:0]) begin
                if (failures < 10 && !reset_test)
                    $display("sample %0d: code %0d, expected %0d", sample, code, expected[sample]);
                failures++;
            end
            #(PERIOD);
        end
    end

endmodule
