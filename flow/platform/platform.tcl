# tehvrow as a platform: the kit's technology LEF where it lies, the library's committed views
# and the cells' own GDS; paths are relative to the repository

set tehvrow_tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
# the site first, because each cell's LEF names it
set tehvrow_lefs [list views/lef/tehvrow_site.lef]
foreach lef [lsort [glob views/lef/tehvrow_*.lef]] {
  if {$lef ne "views/lef/tehvrow_site.lef"} {
    lappend tehvrow_lefs $lef
  }
}
set tehvrow_liberty views/lib/tehvrow_typ_3p30V_25C.lib
set tehvrow_fill {tehvrow_fill_x4 tehvrow_fill_x2 tehvrow_fill_x1}

proc tehvrow_read_platform {} {
  global tehvrow_tech_lef tehvrow_lefs tehvrow_liberty
  read_lef $tehvrow_tech_lef
  foreach lef $tehvrow_lefs {
    read_lef $lef
  }
  read_liberty $tehvrow_liberty
}

source flow/platform/taps.tcl
