// ============================================================================
// witsense_trim_reset_tb.sv  --  trim logic outputs from power-up
// ============================================================================
`timescale 1ns/1ps

module witsense_trim_reset_tb;

    localparam int OUTPUTS = 32 + 6 + 6;

    logic [4:0]  gain_code;
    logic [5:0]  offset_code;
    logic [31:0] sel;
    logic [5:0]  dac;
    logic [5:0]  dac_b;
    logic [OUTPUTS-1:0] outputs;

    int checked = 0;
    int unknown = 0;

    witsense_trim dut (
        .gain_code   (gain_code),
        .offset_code (offset_code),
        .sel         (sel),
        .dac         (dac),
        .dac_b       (dac_b)
    );

    // ---------------------------------------------------------------- power-up
    initial begin
        gain_code   = '0;
        offset_code = '0;
        #20;

        outputs = {sel, dac, dac_b};
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            checked++;
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                $display("unknown output bit %0d is %b", bit_index, outputs[bit_index]);
            end
        end

        $display("checked %0d outputs, %0d unknown", checked, unknown);
        $finish;
    end

endmodule
