// ============================================================================
// witsense_trim_tb.sv  --  trim logic against the model's vectors
// ============================================================================
`timescale 1ns/1ps

module witsense_trim_tb;

    localparam int GAIN_CODES   = 32;
    localparam int OFFSET_CODES = 64;
    localparam int VECTORS      = GAIN_CODES * OFFSET_CODES;
    localparam int WIDTH        = 5 + 6 + 32 + 6 + 6;

    logic [4:0]       gain_code;
    logic [5:0]       offset_code;
    logic [31:0]      sel;
    logic [5:0]       dac;
    logic [5:0]       dac_b;

    logic [WIDTH-1:0] vectors [VECTORS];
    logic [4:0]       vector_gain;
    logic [5:0]       vector_offset;
    logic [31:0]      sel_expected;
    logic [5:0]       dac_expected;
    logic [5:0]       dac_b_expected;

    string            path;
    int               comparisons = 0;
    int               failures    = 0;

    witsense_trim dut (
        .gain_code   (gain_code),
        .offset_code (offset_code),
        .sel         (sel),
        .dac         (dac),
        .dac_b       (dac_b)
    );

    // ---------------------------------------------------------------- compare
    task automatic compare(input string name, input logic [31:0] got, input logic [31:0] expected);
        comparisons++;
        if (got !== expected) begin
            failures++;
            $display("mismatch gain %0d offset %0d %s got %h expected %h",
                     gain_code, offset_code, name, got, expected);
        end
    endtask

    // ---------------------------------------------------------------- vectors
    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors= file given");
        $readmemh(path, vectors);

        // The file must hold every code in order, so that a short or shuffled
        // file stops the run instead of checking fewer vectors.
        for (int index = 0; index < VECTORS; index++) begin
            if ($isunknown(vectors[index]))
                $fatal(1, "vector %0d is missing from %s", index, path);
            {vector_gain, vector_offset} = vectors[index][WIDTH-1 -: 11];
            if (vector_gain != index / OFFSET_CODES || vector_offset != index % OFFSET_CODES)
                $fatal(1, "vector %0d holds gain %0d offset %0d", index, vector_gain, vector_offset);
        end

        for (int gain = 0; gain < GAIN_CODES; gain++) begin
            for (int offset = 0; offset < OFFSET_CODES; offset++) begin
                {vector_gain, vector_offset, sel_expected, dac_expected, dac_b_expected}
                    = vectors[gain * OFFSET_CODES + offset];
                gain_code   = 5'(gain);
                offset_code = 6'(offset);
                #10;
                compare("sel",   sel,   sel_expected);
                compare("dac",   dac,   dac_expected);
                compare("dac_b", dac_b, dac_b_expected);
            end
        end

        $display("checked %0d vectors, %0d comparisons, %0d failures", VECTORS, comparisons, failures);
        $finish;
    end

endmodule
