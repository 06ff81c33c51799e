* unit_dc: Sooch bias (two input branches) + two unit cells + one MSB cell (x16), static, DC operating point.
* Checks the hand analysis: unit current, tail Vds vs Vdsat, unit-to-unit mismatch (with MC seeds), x16 scaling.
* Sizes come only from sizing_params.spice (generated from analysis/sizing.json). Bench elements: supplies,
* IREF (the reference current input) and the 50 ohm loads; everything else is sky130_fd_pr devices.
.include sizing_params.spice

VDDA vdda 0 {vdda}
IREF vdda nb {bias_i_ref}

* ---- bias: branch B (IREF): M4 cascode on M3, M3's gate at the top (wide-swing) -> vbias
XM4 nb vcasc n3 0 sky130_fd_pr__nfet_01v8 w={unit_sign_w} l={unit_sign_l} mult={bias_n_ref_units} m={bias_n_ref_units}
XM3 n3 nb 0 0 sky130_fd_pr__nfet_01v8 w={unit_tail_w} l={unit_tail_l} mult={bias_n_ref_units} m={bias_n_ref_units}
* copy of IREF (cascoded like M3/M4) into a PMOS mirror that feeds branch A
XMXC px vcasc nx 0 sky130_fd_pr__nfet_01v8 w={unit_sign_w} l={unit_sign_l} mult={bias_n_ref_units} m={bias_n_ref_units}
XMX nx nb 0 0 sky130_fd_pr__nfet_01v8 w={unit_tail_w} l={unit_tail_l} mult={bias_n_ref_units} m={bias_n_ref_units}
XMP1 px px vdda vdda sky130_fd_pr__pfet_01v8 w={bias_mp_w} l={bias_mp_l}
XMP2 vcasc px vdda vdda sky130_fd_pr__pfet_01v8 w={bias_mp_w} l={bias_mp_l}
* branch A: M6 diode (sign-type) on M5 in triode -> vcasc
XM6 vcasc vcasc n5 0 sky130_fd_pr__nfet_01v8 w={unit_sign_w} l={unit_sign_l} mult={bias_n_ref_units} m={bias_n_ref_units}
XM5 n5 vcasc 0 0 sky130_fd_pr__nfet_01v8 w={bias_m5_w} l={bias_m5_l}
.nodeset v(vcasc)={bias_vcasc_target} v(nb)=0.9

* ---- cells: tail (gate vbias) / sign device on (gate vcasc) / quad device on (gate VDDA) / 50 ohm load
.subckt ucell out vdda vbias vcasc m=1
XT t vbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_tail_w} l={unit_tail_l} mult={m} m={m}
XS s vcasc t 0 sky130_fd_pr__nfet_01v8 w={unit_sign_w} l={unit_sign_l} mult={m} m={m}
XQ out vdda s 0 sky130_fd_pr__nfet_01v8_lvt w={unit_quad_w} l={unit_quad_l} mult={m} m={m}
.ends
XU1 o1 vdda nb vcasc ucell m=1
XU2 o2 vdda nb vcasc ucell m=1
XU16 o16 vdda nb vcasc ucell m=16
RL1 vdda o1 {load_r_se}
RL2 vdda o2 {load_r_se}
RL16 vdda o16 {load_r_se}

.control
op
let vds_t = v(xu1.t)
let vdsat_t = @m.xu1.xt.msky130_fd_pr__nfet_01v8[vdsat]
let vds_s = v(xu1.s) - v(xu1.t)
let vdsat_s = @m.xu1.xs.msky130_fd_pr__nfet_01v8[vdsat]
let ivdda = -i(vdda)
* one row: supply, the three cell outputs, bias nodes, tail/sign operating points, supply current
wrdata unit_dc.dat v(vdda) v(o1) v(o2) v(o16) v(nb) v(vcasc) vds_t vdsat_t vds_s vdsat_s ivdda
echo SLATE_DONE
.endc
