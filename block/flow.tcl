proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "flow: $name is not set"
  }
  return $::env($name)
}

proc need_file {path} {
  if {![file isfile $path]} {
    error "flow: missing $path"
  }
  return $path
}

proc check_grid {net_name} {
  array set shapes {met4 0 met5 0 met3-met4 0 met4-met5 0}
  foreach swire [[[ord::get_db_block] findNet $net_name] getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia]} {
        set via [$sbox getBlockVia]
        if {$via eq "NULL"} {
          set via [$sbox getTechVia]
        }
        set key "[[$via getBottomLayer] getName]-[[$via getTopLayer] getName]"
      } else {
        set key [[$sbox getTechLayer] getName]
      }
      if {[info exists shapes($key)]} {
        incr shapes($key)
      }
    }
  }
  if {$shapes(met4) < 2 || $shapes(met5) < 2 || $shapes(met3-met4) == 0 || $shapes(met4-met5) == 0} {
    error "flow: $net_name grid is short of straps or vias: [array get shapes]"
  }
}

set run_dir [need RUN_DIR]
set liberty [need_file [need LIBERTY]]
set netlist [need_file $run_dir/row_block.v]
set tap_distance [need TAP_DISTANCE]
set pdk_root [need PDK_ROOT]
set flow_home [need FLOW_HOME]
set threads [need THREADS]
if {![string is double -strict $tap_distance] || $tap_distance <= 0} {
  error "flow: TAP_DISTANCE is not a positive length: $tap_distance"
}

# FLOORPLAN NUMBERS
# The core corner sits on whole sites and rows from the die origin, so the
# cells' li1 pins land on the kit's li1 and met1 track crossings.
set site_width 0.46
set row_height 2.38
set core_sites 52
set core_rows 10
set core_x [expr {6 * $site_width}]
set core_y $row_height
set core_width [expr {$core_sites * $site_width}]
set core_height [expr {$core_rows * $row_height}]
set die_width [expr {$core_width + 2 * $core_x}]
set die_height [expr {$core_height + 2 * $core_y}]

# A 10 um pitch gives each supply two straps a layer in this core. The kit's
# 27 um pitch leaves a small core with too few, where pdngen has dropped met5
# without a via or a warning, so the grid is counted after pdngen.
set rail_width 0.34
set strap_width 1.6
set strap_pitch 10.0
set strap_offset 4.0

set_thread_count $threads

# READ
read_lef [need_file $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef]
read_lef [need_file lef/limber_site.lef]
set row_cells [need ROW_CELLS]
foreach cell $row_cells {
  read_lef [need_file lef/$cell.lef]
}
read_liberty $liberty
read_verilog $netlist
link_design row_block

# FLOORPLAN
initialize_floorplan -site limber_site \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
source [need_file $flow_home/platforms/sky130hd/make_tracks.tcl]
place_pins -hor_layers met3 -ver_layers met2

# TAPS
tapcell -distance $tap_distance -tapcell_master limber_tap_1

# POWER GRID
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met5
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch -offset $strap_offset
add_pdn_stripe -grid core -layer met5 -width $strap_width -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
pdngen
check_grid VPWR
check_grid VGND

# PLACE
source [need_file $flow_home/platforms/sky130hd/setRC.tcl]
global_placement -density 0.5
detailed_placement
check_placement -verbose

# ROUTE
set_routing_layers -signal met1-met5
global_route -guide_file $run_dir/route.guide
detailed_route -output_drc $run_dir/drt.rpt -verbose 1
set violations [detailed_route_num_drvs]
set summary [open $run_dir/drt.count w]
puts $summary "violations $violations"
close $summary

# FILL
# Every empty site would break the n-well, so a row left with a gap stops here.
filler_placement limber_fill_1
check_placement -verbose
set block [ord::get_db_block]
set site_area 0
foreach row [$block getRows] {
  set box [$row getBBox]
  incr site_area [expr {[$box dx] * [$box dy]}]
}
set cell_area 0
set used_area 0
foreach name $row_cells {
  set count($name) 0
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  set area [expr {[$master getWidth] * [$master getHeight]}]
  incr cell_area $area
  if {$name ne "limber_fill_1"} {
    incr used_area $area
  }
  if {![info exists count($name)]} {
    error "flow: unexpected cell $name in the block"
  }
  incr count($name)
}
if {$cell_area != $site_area} {
  error "flow: cells cover [expr {$cell_area / 1e6}] um2 of [expr {$site_area / 1e6}] um2 of rows"
}
if {$count(limber_tap_1) == 0} {
  error "flow: no limber_tap_1 placed"
}

# WRITE
write_def $run_dir/row_block.def
write_db $run_dir/row_block.odb
write_verilog $run_dir/row_block.final.v

# FIGURES
set figures [open $run_dir/figures.txt w]
foreach name $row_cells {
  puts $figures "$name $count($name)"
}
puts $figures [format "core_um %.2f x %.2f" $core_width $core_height]
puts $figures [format "utilisation %.3f" [expr {double($used_area) / $site_area}]]
puts $figures "tap_distance_um $tap_distance"
puts $figures "drt_violations $violations"
close $figures
