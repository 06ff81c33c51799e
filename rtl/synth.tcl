# Synthesise the RF-DAC decoder onto sky130_fd_sc_hd (tt liberty).
# Run by rtl/synth.py as:  LIBERTY=<lib> OUT=<netlist.v> yosys -c rtl/synth.tcl
set lib $::env(LIBERTY)
yosys read_liberty -lib $lib
yosys read_verilog rtl/rfdac_dec.v
yosys synth -top rfdac_dec -flatten
yosys abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *_0
yosys opt_clean -purge
# an output that is a copy of another net gets a buffer, so every port is its own net
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys splitnets -ports
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys stat -liberty $lib
yosys write_verilog -noattr -noexpr $::env(OUT)
