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

# Only OpenSTA's exact words for a complete annotation pass, so a change in its
# wording stops the flow rather than passing unread.
proc check_parasitics_annotated {} {
  sta::redirect_string_begin
  set failed [catch {report_parasitic_annotation -report_unannotated} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    error $message
  }
  if {$text ne "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"} {
    error "the SPEF leaves nets without parasitics:\n$text"
  }
}

# Returns the delay, start and end of the block's longest path, which no
# constraint bounds.
proc worst_path {} {
  set ends [find_timing_paths -unconstrained -path_delay max]
  if {[llength $ends] == 0} {
    error "OpenSTA finds no path in the block"
  }
  set end [lindex $ends 0]
  set arrival [get_property [lindex [get_property $end points] end] arrival]
  if {![string is double -strict $arrival]} {
    error "the worst path's arrival is '$arrival', not a number"
  }
  return [list $arrival [get_full_name [get_property $end startpoint]] [get_full_name [get_property $end endpoint]]]
}

# Every view is written beside its place first and moved there only when all are
# written, so that a failed run leaves the earlier ones.
proc move_into_place {args} {
  foreach path $args {
    if {[file exists $path] && [file type $path] ni {file link}} {
      error "$path is a [file type $path], not a file"
    }
  }
  foreach path $args {
    file rename -force $path.partial $path
  }
}
