proc need_file {path} {
  if {![file isfile $path]} {
    error "missing $path"
  }
  return $path
}

proc write_block {} {
  set cell_gds_dir $::env(CELL_GDS_DIR)
  set tech_lef [need_file $::env(TECH_LEF)]
  set def_path [need_file $::env(DEF)]

  # CELLS AS DRAWN
  # Each cell is read as a read-only structure, so gds write copies it byte for
  # byte with the nsdm and psdm bands that Magic would not draw from a .mag.
  gds readonly true
  gds rescale false
  foreach cell $::env(ROW_CELLS) {
    gds read [need_file $cell_gds_dir/$cell.gds]
  }

  # BLOCK
  lef read $tech_lef
  def read $def_path
  load row_block
  select top cell
  gds write $::env(GDS)
}

# Magic ends a failed script with status 0, so every error is caught here.
if {[catch write_block message]} {
  puts "gds: $message"
  exit 1
}
exit 0
