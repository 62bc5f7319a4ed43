# The TG mux and the AOI22 mux each sit under one TopMetal1 strap. The grid drops a via stack with
# Metal2 pads wherever a strap crosses a Metal1 rail, so the routed block shows that both S pins
# stay clear of those pads (DR5). Any placement would pass DRC with no mux under a strap.
set block [ord::get_db_block]
set core [$block getCoreArea]

# Strap centres inside the core, left to right
set straps {}
foreach net [$block getNets] {
  if {[$net getSigType] ni {POWER GROUND}} { continue }
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if {[$wire isVia] || [[$wire getTechLayer] getName] ne "TopMetal1"} { continue }
      if {[$wire xMin] > [$core xMin] && [$wire xMax] < [$core xMax]} {
        lappend straps [expr {([$wire xMin] + [$wire xMax]) / 2}]
      }
    }
  }
}
set straps [lsort -integer -unique $straps]
if {[llength $straps] < 2} {
  utl::error FLW 901 "place_under_straps: [llength $straps] TopMetal1 straps in the core, 2 needed"
}

# Middle row of the core
set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
set row [lindex $rows [expr {[llength $rows] / 2}]]
set row_x [[$row getBBox] xMin]
set row_y [[$row getBBox] yMin]
set site_width [[$row getSite] getWidth]

# The vertical S stripe is the tallest Metal2 box of the S pin
proc s_stripe_centre {master} {
  set best_height 0
  foreach mpin [[$master findMTerm S] getMPins] {
    foreach box [$mpin getGeometry] {
      if {[[$box getTechLayer] getName] ne "Metal2"} { continue }
      set height [expr {[$box yMax] - [$box yMin]}]
      if {$height > $best_height} {
        set best_height $height
        set centre [expr {([$box xMin] + [$box xMax]) / 2}]
      }
    }
  }
  if {$best_height == 0} {
    utl::error FLW 902 "place_under_straps: [$master getName] has no Metal2 on S"
  }
  return $centre
}

foreach {name strap} [list mux0 [lindex $straps 0] mux1 [lindex $straps 1]] {
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    utl::error FLW 903 "place_under_straps: no instance $name"
  }
  set sites [expr {($strap - [s_stripe_centre [$inst getMaster]] - $row_x) / $site_width}]
  $inst setOrient [$row getOrient]
  $inst setLocation [expr {$row_x + $sites * $site_width}] $row_y
  $inst setPlacementStatus FIRM
  puts "place_under_straps: $name ([[$inst getMaster] getName]) at [$inst getLocation], S under the strap at $strap"
}
