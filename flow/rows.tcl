# Godwit-clock logic godwit_ctrl: an even row count (POST_FLOORPLAN_TCL)
# With an odd count the top row's VDD side faces the core edge, and a FILLERxp5 there between two
# cells trips GATE.S.1 (11 markers); the top row is dropped and the core area ends below it.
set block [ord::get_db_block]
set rows [$block getRows]
if { [llength $rows] % 2 } {
  set top [lindex $rows 0]
  foreach row $rows {
    if { [[$row getBBox] yMin] > [[$top getBBox] yMin] } {
      set top $row
    }
  }
  set y_top [[$top getBBox] yMin]
  puts "rows.tcl: [llength $rows] rows, [$top getName] dropped"
  odb::dbRow_destroy $top
  set core [$block getCoreArea]
  $block setCoreArea [odb::new_Rect [$core xMin] [$core yMin] [$core xMax] $y_top]
}
