# Place and route rfdac_digital with OpenROAD on the kit's sky130_fd_sc_hd cells (issue 6).
# Sourced by layout/digital.py after pnr_params.tcl has set: TLEF LEF LIB VERILOG TOP DIE CORE PINS PIN_SIZE
# TAP_CELL FILL_CELLS STRAP DEF_OUT THREADS.
# Every step is deterministic (no random seed in these commands): two runs give the same DEF.
#
# The netlist is kept as the schematic is: no repair_design, resizing, buffering, CTS, tie or antenna
# cells. Added: tap cells (no devices but taps) and fill cells (no devices).

set_thread_count $THREADS
read_lef $TLEF
read_lef $LEF
read_liberty $LIB
read_verilog $VERILOG
link_design $TOP

# ---- floorplan and tracks (the kit's routing pitches)
initialize_floorplan -die_area $DIE -core_area $CORE -site unithd
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# ---- pins: fixed positions given by the caller (outputs on the top edge in order, inputs on the bottom)
foreach {name x y} $PINS {
    place_pin -pin_name $name -layer met2 -location [list $x $y] -pin_size $PIN_SIZE
}

# ---- tap cells
tapcell -distance 14 -tapcell_master $TAP_CELL

# ---- power: met1 rails on the rows, met4 straps from die edge to die edge
add_global_connection -net VDDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSSD -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSSD -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VDDD -ground VSSD
define_pdn_grid -name grid -voltage_domains CORE
lassign $STRAP sw spitch soff
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width $sw -pitch $spitch -offset $soff -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# keep routing off the met1 bars that Magic draws from the row ends to the n-well ring (left/right margins)
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$tech getDbUnitsPerMicron]
set m1 [$tech findLayer met1]
lassign $DIE dx1 dy1 dx2 dy2
lassign $CORE cx1 cy1 cx2 cy2
odb::dbObstruction_create $block $m1 0 [expr {int($cy1*$dbu) - 400}] [expr {int($cx1*$dbu)}] [expr {int($cy2*$dbu) + 400}]
odb::dbObstruction_create $block $m1 [expr {int($cx2*$dbu)}] [expr {int($cy1*$dbu) - 400}] [expr {int($dx2*$dbu)}] [expr {int($cy2*$dbu) + 400}]

# ---- placement (wirelength driven; no timing-driven or routability-driven resizing)
set_routing_layers -signal met1-met4
global_placement -density 0.5 -pad_left 1 -pad_right 1
# one free site on each side of every cell: abutted cells of some pairs leave 5 nm implant notches
# (nsdm.1/psdm.1 in the kit's KLayout deck)
set_placement_padding -global -left 1 -right 1
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement $FILL_CELLS
check_placement

# ---- routing
global_route -allow_congestion -verbose
detailed_route -output_drc [file rootname $DEF_OUT]_drt.rpt \
    -verbose 1
set ndrc [detailed_route_num_drvs]
puts "detailed route violations: $ndrc"
if {$ndrc > 0} { error "detailed routing left $ndrc violations" }

# the routing obstructions were for the router only: Magic would import them as obstruction layers
foreach obs [$block getObstructions] { odb::dbObstruction_destroy $obs }
write_def $DEF_OUT
write_db [file rootname $DEF_OUT].odb
