* rfdac_func: the whole RF-DAC (xschem netlist) at one static code and sign.
* Bench elements only: supplies, IREF (the reference current input), LO and clock stimulus, the code inputs
* and the 2 x 50 ohm load to VDDA (100 ohm differential). Code and sign come as parameters b7..b0, sbit; the
* runner prepends an .ic that starts the registers in the coded state (slate/rfdac.py explains why).
.include sizing_params.spice
.include stdcells.spice
.include dut.spice

VDDA vdda 0 {vdda}
VSSA vssa 0 0
VDDD vddd 0 {vddd}
VSSD vssd 0 0
IREF vdda iref {bias_i_ref}
* LO: complementary rail-to-rail square waves, 30 ps edges, at timing_f_lo
.param tlo={1/timing_f_lo} tedge=30p
VLOP lop 0 PULSE(0 {vdda} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
VLON lon 0 PULSE({vdda} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
* sample clock at timing_f_s, first rising edge at 1 ns
.param tclk={1/timing_f_s}
VCLK clk 0 PULSE(0 {vddd} 1n 50p 50p {tclk/2-50p} {tclk})
VD7 d7 0 {b7*vddd}
VD6 d6 0 {b6*vddd}
VD5 d5 0 {b5*vddd}
VD4 d4 0 {b4*vddd}
VD3 d3 0 {b3*vddd}
VD2 d2 0 {b2*vddd}
VD1 d1 0 {b1*vddd}
VD0 d0 0 {b0*vddd}
VSIGN sign 0 {sbit*vddd}
XDUT lop lon clk sign d7 d6 d5 d4 d3 d2 d1 d0 vdda vssa vddd vssd iref outp outn rfdac
RLP vdda outp {load_r_se}
RLN vdda outn {load_r_se}

.control
tran 20p 12n
* register outputs over the run: they must hold the coded state
wrdata regs.dat v(xdut.selp0) v(xdut.selp1) v(xdut.selp2) v(xdut.selp3) v(xdut.selp4) v(xdut.selp5) v(xdut.selp6) v(xdut.selp7) v(xdut.selp8) v(xdut.selp9) v(xdut.selp10) v(xdut.selp11) v(xdut.selp12) v(xdut.selp13) v(xdut.selp14) v(xdut.selp15) v(xdut.selp16) v(xdut.selp17) v(xdut.selp18) v(xdut.seln0) v(xdut.seln1) v(xdut.seln2) v(xdut.seln3) v(xdut.seln4) v(xdut.seln5) v(xdut.seln6) v(xdut.seln7) v(xdut.seln8) v(xdut.seln9) v(xdut.seln10) v(xdut.seln11) v(xdut.seln12) v(xdut.seln13) v(xdut.seln14) v(xdut.seln15) v(xdut.seln16) v(xdut.seln17) v(xdut.seln18) v(xdut.loen0) v(xdut.loen1) v(xdut.loen2) v(xdut.loen3) v(xdut.loen4) v(xdut.loen5) v(xdut.loen6) v(xdut.loen7) v(xdut.loen8) v(xdut.loen9) v(xdut.loen10) v(xdut.loen11) v(xdut.loen12) v(xdut.loen13) v(xdut.loen14) v(xdut.loen15)
linearize v(outp) v(outn) i(vdda) i(vddd) v(iref) v(xdut.xcore.vcasc)
wrdata func.dat v(outp) v(outn) i(vdda) i(vddd) v(iref) v(xdut.xcore.vcasc)
echo SLATE_DONE
.endc
