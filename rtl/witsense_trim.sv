// ============================================================================
// witsense_trim.sv  --  gain tap decoder and offset DAC bit drivers
// ============================================================================

module witsense_trim (
    input  logic [4:0]  gain_code,
    input  logic [5:0]  offset_code,
    output logic [31:0] sel,
    output logic [5:0]  dac,
    output logic [5:0]  dac_b
);

    // ---------------------------------------------------------------- gain tap select
    // One tap of each feedback string, code 0 at gain 3.5 and code 31 at 5.8.
    always_comb begin
        sel            = '0;
        sel[gain_code] = 1'b1;
    end

    // ---------------------------------------------------------------- offset DAC bits
    // Offset binary, true and complement to the steering pair gates. The
    // synthesis flow puts a kit buffer on the true bits, which are bare
    // wires here.
    assign dac   = offset_code;
    assign dac_b = ~offset_code;

endmodule
