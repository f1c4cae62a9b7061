# openroad -exit -no_init -threads N flow/row_block/row_block.tcl, run from the repository;
# writes build/row_block/6_final.odb and 6_final.def. Another block of the same plan sets
# block_name and sources this script, with its netlist and constraints in flow/BLOCK/.

if {![info exists block_name]} {
  set block_name row_block
}
set out build/$block_name
file mkdir $out

source flow/platform/platform.tcl
tehvrow_read_platform
read_verilog flow/$block_name/$block_name.v
link_design $block_name
read_sdc flow/$block_name/$block_name.sdc

# eight rows of 303 sites, so that tap columns fall at 0, 36, 72, 108 and 144 um; the margin is a
# whole number of sites and of Metal1 pitches, so that every track of the block lies on the cells'
# grid
initialize_floorplan -site tehvrow_site -die_area {0 0 155.04 50.40} -core_area {4.80 5.04 150.24 45.36}
source flow/platform/tracks.tcl
set block [ord::get_db_block]
set rows [$block getRows]
set tap [[[ord::get_db] findMaster tehvrow_tap] getWidth]

# the buffers wider than the gap carry their own ties, so they go in before the taps: in each of
# their two rows, one right of the first column and one left of the last. The dual-path buffers
# take the two upper rows and the feedback buffers the two below them; a block whose netlist
# has no feedback buffer, as the first release's, leaves its rows to placement
foreach {prefix first} {bd 6 bf 4} {
  if {[$block findInst ${prefix}_n0] eq "NULL"} {
    continue
  }
  foreach flip {n s} row [lrange $rows $first [expr {$first + 1}]] {
    set box [$row getBBox]
    set step [[$row getSite] getWidth]
    set last [expr {[$box xMin] + (([$box xMax] - $tap - [$box xMin]) / $step) * $step}]
    set left [$block findInst ${prefix}_${flip}0]
    set right [$block findInst ${prefix}_${flip}1]
    foreach inst [list $left $right] x [list [expr {[$box xMin] + $tap}] [expr {$last - [[$right getMaster] getWidth]}]] {
      $inst setOrient [$row getOrient]
      $inst setLocation $x [$box yMin]
      $inst setPlacementStatus FIRM
    }
  }
}
tehvrow_place_taps {tehvrow_buf_dp tehvrow_buf_fb}

# the tapered buffers, each as wide as the gap between two tap columns, in the second gap of
# the two lower rows: right of the row's second tap column
foreach name {bt_n bt_s} row [lrange $rows 0 1] index {0 1} {
  set box [$row getBBox]
  set columns {}
  foreach inst [$block getInsts] {
    if {[string match TAP_${index}_* [$inst getName]]} {
      lappend columns [lindex [$inst getLocation] 0]
    }
  }
  set inst [$block findInst $name]
  $inst setOrient [$row getOrient]
  $inst setLocation [expr {[lindex [lsort -integer $columns] 1] + $tap}] [$box yMin]
  $inst setPlacementStatus FIRM
}

# the neighbour showcase of each orientation, left to right in its rows among the four lowest,
# stepping over the tap columns and the tapered buffer. A cell that would end past the next of
# them is an error, because it would leave a gap that fill takes and part a pair of neighbours
proc tehvrow_place_showcase {prefix rows} {
  set block [ord::get_db_block]
  set names {}
  foreach inst [$block getInsts] {
    if {[string match ${prefix}_* [$inst getName]]} {
      lappend names [$inst getName]
    }
  }
  set names [lsort -dictionary $names]
  set queue $rows
  set row [lindex $queue 0]
  set queue [lrange $queue 1 end]
  set box [$row getBBox]
  set x [$box xMin]
  foreach name $names {
    set inst [$block findInst $name]
    set width [[$inst getMaster] getWidth]
    while 1 {
      set blocked 0
      foreach other [$block getInsts] {
        if {![$other isPlaced] || [lindex [$other getLocation] 1] != [$box yMin]} {
          continue
        }
        set bbox [$other getBBox]
        if {[$bbox xMin] < $x + $width && [$bbox xMax] > $x} {
          if {[$bbox xMin] != $x} {
            error "$name ([[$inst getMaster] getName]) at $x would overlap [$other getName] in row [$row getName]"
          }
          set x [$bbox xMax]
          set blocked 1
          break
        }
      }
      if {$blocked} {
        continue
      }
      if {$x + $width <= [$box xMax]} {
        break
      }
      if {![llength $queue]} {
        error "the showcase $prefix runs past the end of its last row at $name"
      }
      set row [lindex $queue 0]
      set queue [lrange $queue 1 end]
      set box [$row getBBox]
      set x [$box xMin]
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus FIRM
    incr x $width
  }
}
tehvrow_place_showcase sc_n [list [lindex $rows 0] [lindex $rows 2]]
tehvrow_place_showcase sc_s [list [lindex $rows 1] [lindex $rows 3]]

# supplies first: dont_touch instances are left out of global connections (ODB-0383)
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
source flow/platform/pdn.tcl
pdngen
set_dont_touch [get_cells *]

place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal Metal2-Metal4
global_placement -density 0.6
detailed_placement
filler_placement $tehvrow_fill
check_placement -verbose

global_route
detailed_route -or_seed 1 \
  -output_drc $out/route_drc.rpt
if {[file size $out/route_drc.rpt] > 0} {
  error "the router left violations, listed in $out/route_drc.rpt"
}

write_db $out/6_final.odb
write_def $out/6_final.def
