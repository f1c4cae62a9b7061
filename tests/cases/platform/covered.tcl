# one row of 153 sites with a tapered buffer placed over its second tap column, then the taps of
# the taps.tcl named by TAPS, with OWN_TIES as the masters that may stand in for a column
source flow/platform/platform.tcl
tehvrow_read_platform
source $::env(TAPS)
read_verilog tests/cases/platform/covered.v
link_design covered
initialize_floorplan -site tehvrow_site -die_area {0 0 83.04 15.12} -core_area {4.80 5.04 78.24 10.08}

set block [ord::get_db_block]
set box [[lindex [$block getRows] 0] getBBox]
set inst [$block findInst wide]
$inst setLocation [expr {[$box xMin] + round(20.16 * [$block getDbUnitsPerMicron])}] [$box yMin]
$inst setPlacementStatus FIRM

set count [tehvrow_place_taps $::env(OWN_TIES)]
foreach tap [$block getInsts] {
  if {[string match TAP_* [$tap getName]]} {
    puts "column [expr {([lindex [$tap getLocation] 0] - [$box xMin]) / double([$block getDbUnitsPerMicron])}]"
  }
}
puts "taps $count"
