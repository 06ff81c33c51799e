// rfdac_dec: combinational code decoder of the RF-DAC (synthesised onto sky130_fd_sc_hd by rtl/synth.ys).
//
// Cells 0..3 are the binary LSB cells (weights 1, 2, 4, 8), driven by d[3:0].
// Cells 4..18 are the 15 unary MSB cells (weight 16): the 4 MSBs d[7:4] in thermometer code, cell 4+k on
// when d[7:4] > k.
// Every cell steers its current to OUTP (selp) or OUTN (seln) by the sign: sign = 0 -> selp, 1 -> seln;
// an idle cell has both low (no current). loen[k] enables the LO driver of MSB cell 4+k; loen[15] enables
// the LO driver shared by the LSB cells (on when any LSB is on).
// The registers (sky130_fd_sc_hd__dfxbp_1, instantiated in the schematic) sit after this decoder.
module rfdac_dec (
    input  wire [7:0]  d,
    input  wire        sign,
    output wire [18:0] selp,
    output wire [18:0] seln,
    output wire [15:0] loen
);
    wire [14:0] therm;
    genvar k;
    generate
        for (k = 0; k < 15; k = k + 1) begin : g_therm
            assign therm[k] = (d[7:4] > k);
        end
    endgenerate

    wire [18:0] en = {therm, d[3:0]};
    assign selp = en & {19{~sign}};
    assign seln = en & {19{sign}};
    assign loen = {|d[3:0], therm};
endmodule
