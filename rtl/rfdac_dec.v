// rfdac_dec: combinational code decoder of the RF-DAC (synthesised onto sky130_fd_sc_hd by rtl/synth.tcl).
//
// Cells 0..3 are the binary LSB cells (weights 1, 2, 4, 8), enabled by d[3:0].
// Cells 4..18 are the 15 unary MSB cells (weight 16): the 4 MSBs d[7:4] in thermometer code, cell 4+k on
// when d[7:4] > k.
// lsb_any enables the LO driver shared by the LSB cells (any LSB on); MSB cell 4+k's LO driver is enabled
// by en[4+k] itself.
// Calibration (calen = 1): every cell's data path is off and cal[k] = (calsel == k) steers MSB cell 4+k's
// current to the SENSE line of the `cal` block (calsel = 15 selects none).
// The registers (sky130_fd_sc_hd, instantiated in the schematic) sit after the data outputs, and a per-cell
// gate pair after them steers each enabled cell by the registered sign (xschem/generate.py).
module rfdac_dec (
    input  wire [7:0]  d,
    input  wire        calen,
    input  wire [3:0]  calsel,
    output wire [18:0] en,
    output wire        lsb_any,
    output wire [14:0] cal,
    output wire [14:0] calb
);
    wire [14:0] therm;
    genvar k;
    generate
        for (k = 0; k < 15; k = k + 1) begin : g_therm
            assign therm[k] = (d[7:4] > k);
            assign cal[k]  = calen & (calsel == k);
            assign calb[k] = ~(calen & (calsel == k));
        end
    endgenerate

    assign en = calen ? 19'b0 : {therm, d[3:0]};
    assign lsb_any = ~calen & (|d[3:0]);
endmodule
