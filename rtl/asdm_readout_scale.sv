// ============================================================================
// asdm_readout_scale.sv  offset, scaling and saturation of the filter
// ============================================================================

module asdm_readout_scale #(
    parameter int LOG_F = 34
) (
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [LOG_F:0]     value,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic signed [15:0] sample
);

    // The filter's value lies in 0 to 2^LOG_F, so the top bit is set at
    // full scale alone, where the shifted value would wrap to -32768.
    // Inverting the next bit takes off half of full scale.
    generate
        if (LOG_F >= 16) begin : shift_down
            assign sample = value[LOG_F] ? 16'sh7fff
                                         : {~value[LOG_F-1], value[LOG_F-2 -: 15]};
        end else begin : shift_up
            assign sample = value[LOG_F] ? 16'sh7fff
                                         : {~value[LOG_F-1], value[LOG_F-2:0], {(16-LOG_F){1'b0}}};
        end
    endgenerate

endmodule
