proc microns {dbu} {
  return [format %.3f [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}]]
}

# Every layer takes its own pitch across its direction and the pitch of the layer
# beside it along it, so that all tracks cross on one grid.
proc make_template_tracks {} {
  global template_pitch template_offset
  foreach {layer along} {Metal1 Metal2 Metal2 Metal1 Metal3 Metal4 Metal4 Metal3 Metal5 Metal4} {
    set direction [[[ord::get_db_tech] findLayer $layer] getDirection]
    set vertical [expr {$direction eq "VERTICAL" ? $layer : $along}]
    set horizontal [expr {$direction eq "VERTICAL" ? $along : $layer}]
    make_tracks $layer \
      -x_offset $template_offset($vertical) -x_pitch $template_pitch($vertical) \
      -y_offset $template_offset($horizontal) -y_pitch $template_pitch($horizontal)
  }
}

# Returns one line for each signal pin shape of a placed instance that is not a
# Metal2 shape centred on a Metal2 track of the block.
proc pins_off_tracks {} {
  set block [ord::get_db_block]
  set grid [$block findTrackGrid [[ord::get_db_tech] findLayer Metal2]]
  if {$grid eq "NULL"} {
    error "the block has no Metal2 tracks"
  }
  set tracks [dict create]
  foreach x [$grid getGridX] {
    dict set tracks $x 1
  }

  set faults {}
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set left [[$inst getBBox] xMin]
    set width [$master getWidth]
    set mirrored [expr {[$inst getOrient] in {MY R180}}]
    foreach mterm [$master getMTerms] {
      if {[$mterm getSigType] ne "SIGNAL"} {
        continue
      }
      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          set pin "[$inst getName]/[$mterm getName] of [$master getName]"
          set layer [[$box getTechLayer] getName]
          if {$layer ne "Metal2"} {
            lappend faults "$pin has a shape on $layer, not on Metal2"
            continue
          }
          set twice_centre [expr {[$box xMin] + [$box xMax]}]
          if {$twice_centre % 2 != 0} {
            lappend faults "$pin is centred between database units"
            continue
          }
          set centre [expr {$twice_centre / 2}]
          set x [expr {$mirrored ? $left + $width - $centre : $left + $centre}]
          if {![dict exists $tracks $x]} {
            lappend faults "$pin is centred at x = [microns $x] um, off the Metal2 tracks"
          }
        }
      }
    }
  }
  return $faults
}

proc check_pins_on_tracks {} {
  set faults [pins_off_tracks]
  if {[llength $faults] > 0} {
    error "[llength $faults] signal pins lie off the Metal2 tracks:\n  [join $faults "\n  "]"
  }
}
