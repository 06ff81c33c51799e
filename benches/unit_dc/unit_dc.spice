* unit_dc: the RF-DAC's own bias block and cells (from the xschem netlist) at DC: rfdac_bias, two weight-1 cells
* and one MSB cell (16 units: 15 + its trim unit at VT = VB, the untrimmed code), each with its sign device and
* one quad device on, into 50 ohm to VDDA. Checks the hand analysis: unit current, tail Vds vs Vdsat,
* unit-to-unit mismatch (with MC seeds), x16 scaling. Bench elements: supplies, IREF, the switch levels, loads.
.include sizing_params.spice
.include dut.spice

VDDA vdda 0 {supply_a}
VHI hi 0 {supply_d}
IREF vdda nb {bias_i_ref}
XB vdda 0 nb vcasc rfdac_bias
* cells: VB VCASC LOP LON SELP SELPB SELN SELNB [VT CAL CALB] VDDA VSSA OUTP OUTN [SENSE]
XU1 nb vcasc vdda 0 hi 0 0 hi vdda 0 o1 ob1 rfdac_cell_w1
XU2 nb vcasc vdda 0 hi 0 0 hi vdda 0 o2 ob2 rfdac_cell_w1
XU16 nb vcasc vdda 0 hi 0 0 hi nb 0 hi vdda 0 o16 ob16 vdda rfdac_cell_w16
RL1 vdda o1 {load_r_se}
RL2 vdda o2 {load_r_se}
RL16 vdda o16 {load_r_se}
RB1 vdda ob1 {load_r_se}
RB2 vdda ob2 {load_r_se}
RB16 vdda ob16 {load_r_se}

.control
op
let vds_t = v(xu1.t)
let vdsat_t = @m.xu1.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let vds_s = v(xu1.sa) - v(xu1.t)
let vdsat_s = @m.xu1.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
let ivdda = -i(vdda)
* one row: supply, the three cell outputs, bias nodes, tail/sign operating points, supply current
wrdata unit_dc.dat v(vdda) v(o1) v(o2) v(o16) v(nb) v(vcasc) vds_t vdsat_t vds_s vdsat_s ivdda
echo SLATE_DONE
.endc
