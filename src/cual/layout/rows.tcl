# Magic procedures for row-based analog cells, sourced by each cell's generated script

# Wiring rules in nm. Metal1 runs vertically (stubs, trunks), metal2 horizontally (tracks).
# A cell's script may set any of them again after sourcing this file.
array set rules {
    track_width 300
    track_pitch 480
    track_offset 400
    stub_width 260
    via_size 260
    wire_end 190
    trunk_width 300
    trunk_pitch 500
    device_gap 600
    resistor_gap 1500
    band_gap 300
    tap_width 500
    well_margin 400
    well_overlap 300
    ring_margin 500
    resistor_clearance 500
}

# Geometry helpers
proc internal {nm} {
    return [expr {int(round($nm / 5.0))}]
}

proc nm {um} {
    return [expr {int(round($um * 100.0)) * 10}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc selection_nm {} {
    set values {}
    foreach value [select bbox] {
        lappend values [expr {$value * 5}]
    }
    return $values
}

proc add_unique {listname value} {
    upvar $listname items
    if {[lsearch -exact $items $value] < 0} {
        lappend items $value
    }
}

proc bounding_box {} {
    select top cell
    set bbox [selection_nm]
    select clear
    return $bbox
}

# Opens an empty cell in internal units and returns its floorplan, which the steps below fill in.
proc start_cell {name ground supply} {
    units internal
    snap internal
    drc off
    cellname create $name
    load $name
    return [dict create cell $name ground $ground supply $supply x_start 0 y_cursor 0 \
        right_edge 0 rows {} tap_strips {} well_boxes {}]
}

# Device cells, measured once per size
set device_cells [dict create]

proc transistor_cell {type w l nf} {
    global device_cells
    set key [list $type $w $l $nf]
    if {[dict exists $device_cells $key]} {
        return [dict get $device_cells $key]
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nf $nf \
        guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]

    pushstack $name
    select top cell
    set bbox [selection_nm]
    box values -200000 -200000 200000 200000
    select clear
    select area [string index $type 0]diffc
    set contacts [selection_nm]
    select clear
    select area polycont
    set gates [selection_nm]
    select clear
    popstack

    # The contact columns are 170 nm wide on an even pitch, one more than the fingers.
    lassign $contacts x1 y1 x2 y2
    set span [expr {$x2 - $x1 - 170}]
    if {$span <= 0 || $span % $nf} {
        error "transistor_cell: contact columns of $name do not fall on an even pitch"
    }
    set pitch [expr {$span / $nf}]
    set columns {}
    set fingers {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x1 + 85 + $j * $pitch}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        lappend fingers [expr {$x1 + 85 + $j * $pitch + $pitch / 2}]
    }

    set cell [dict create name $name bbox $bbox columns $columns fingers $fingers \
        contact_bottom $y1 \
        gate_y [expr {([lindex $gates 1] + [lindex $gates 3]) / 2}]]
    dict set device_cells $key $cell
    return $cell
}

proc resistor_cell {l} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        l [expr {$l / 1000.0}] guard 0 full_metal 1]

    pushstack $name
    select top cell
    set bbox [selection_nm]
    box values -200000 1 200000 200000
    select clear
    select area m1
    set pad [selection_nm]
    select clear
    popstack

    # Rotation below assumes the generator centres the body on the origin.
    lassign $bbox x1 y1 x2 y2
    if {$x1 != -$x2 || $y1 != -$y2} {
        error "resistor_cell: $name is not centred on its origin"
    }
    return [dict create name $name bbox $bbox \
        pad_offset [expr {([lindex $pad 1] + [lindex $pad 3]) / 2}]]
}

proc place {instance cell x y {orientation 0}} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    if {$orientation} {
        getcell [dict get $cell name] $orientation
    } else {
        getcell [dict get $cell name]
    }
    identify $instance
    set bbox [selection_nm]
    select clear
    return $bbox
}

# Places one row's devices side by side from x with their bottoms on base. Returns the
# right end, the top and the source, drain and gate terminals as {net x y}.
proc place_devices {devices x base} {
    global rules
    set top $base
    set previous ""
    set sd_terminals {}
    set gate_terminals {}
    foreach device $devices {
        set type [lindex $device 1]
        if {$previous ne ""} {
            if {$type eq "resistor" || $previous eq "resistor"} {
                incr x $rules(resistor_gap)
            } else {
                incr x $rules(device_gap)
            }
        }
        set previous $type

        if {$type eq "resistor"} {
            lassign $device instance type l left right
            set cell [resistor_cell [nm $l]]
            lassign [place $instance $cell $x $base 90] x1 y1 x2 y2
            set centre_x [expr {($x1 + $x2) / 2}]
            set centre_y [expr {($y1 + $y2) / 2}]
            set offset [dict get $cell pad_offset]
            lappend sd_terminals [list $left [expr {$centre_x - $offset}] [expr {$centre_y + 100}]]
            lappend sd_terminals [list $right [expr {$centre_x + $offset}] [expr {$centre_y + 100}]]
        } else {
            lassign $device instance type w l nf source drain gate
            set cell [transistor_cell $type [nm $w] [nm $l] $nf]
            lassign [dict get $cell bbox] cx1 cy1
            lassign [place $instance $cell $x $base] x1 y1 x2 y2
            set dx [expr {$x - $cx1}]
            set dy [expr {$base - $cy1}]
            # columns alternate source and drain, source first
            set j 0
            foreach column [dict get $cell columns] {
                set net [expr {$j % 2 ? $drain : $source}]
                lappend sd_terminals [list $net [expr {$column + $dx}] \
                    [expr {[dict get $cell contact_bottom] + 170 + $dy}]]
                incr j
            }
            foreach finger [dict get $cell fingers] {
                lappend gate_terminals [list $gate [expr {$finger + $dx}] \
                    [expr {[dict get $cell gate_y] + $dy}]]
            }
        }
        set x $x2
        if {$y2 > $top} {
            set top $y2
        }
    }
    return [list $x $top $sd_terminals $gate_terminals]
}

# Rows run from the bottom up as {name well devices}, the well psub or nwell. A transistor
# is {instance type w l nf source drain gate} with w per finger, the resistor
# {instance resistor l left right}. Each row gets its source and drain tracks below the
# devices and its gate tracks above them.
proc place_rows {planname rows} {
    upvar $planname plan
    global rules
    set x_start [dict get $plan x_start]
    set y_cursor [dict get $plan y_cursor]
    set right_edge [dict get $plan right_edge]
    set placed [dict get $plan rows]
    set tap_strips [dict get $plan tap_strips]
    set well_boxes [dict get $plan well_boxes]

    foreach {row well devices} $rows {
        set sd_nets {}
        set gate_nets {}
        foreach device $devices {
            if {[lindex $device 1] eq "resistor"} {
                add_unique sd_nets [lindex $device 3]
                add_unique sd_nets [lindex $device 4]
            } else {
                add_unique sd_nets [lindex $device 5]
                add_unique sd_nets [lindex $device 6]
                add_unique gate_nets [lindex $device 7]
            }
        }

        # Substrate taps between rows keep every nfet within the latch-up distance of one.
        if {$placed ne {}} {
            lappend tap_strips [expr {$y_cursor + $rules(band_gap)}]
            set y_cursor [expr {$y_cursor + 2 * $rules(band_gap) + $rules(tap_width)}]
        }

        # source and drain tracks
        if {$well eq "nwell"} {
            set well_bottom [expr {$y_cursor + 2 * $rules(band_gap)}]
            set band_bottom [expr {$well_bottom + $rules(well_overlap) + $rules(tap_width) \
                + $rules(well_margin)}]
        } else {
            set band_bottom [expr {$y_cursor + $rules(band_gap)}]
        }
        set base [expr {$band_bottom + $rules(wire_end) \
            + ([llength $sd_nets] - 1) * $rules(track_pitch) + $rules(track_offset)}]
        set sd_tracks [dict create]
        set index 0
        foreach net $sd_nets {
            dict set sd_tracks $net [expr {$base - $rules(track_offset) - $index * $rules(track_pitch)}]
            incr index
        }

        lassign [place_devices $devices $x_start $base] x top sd_terminals gate_terminals
        if {$x > $right_edge} {
            set right_edge $x
        }

        # gate tracks
        set gate_tracks [dict create]
        set index 0
        foreach net $gate_nets {
            dict set gate_tracks $net [expr {$top + $rules(track_offset) + $index * $rules(track_pitch)}]
            incr index
        }
        set band_top [expr {$top + $rules(track_offset) \
            + ([llength $gate_nets] - 1) * $rules(track_pitch) + $rules(wire_end)}]
        # A row of resistors alone has no gate tracks to keep the next tap strip off its poly.
        foreach device $devices {
            if {[lindex $device 1] eq "resistor" && $band_top < $top + $rules(resistor_clearance)} {
                set band_top [expr {$top + $rules(resistor_clearance)}]
            }
        }

        set well_box {}
        if {$well eq "nwell"} {
            set well_box [list [expr {$x_start - $rules(well_margin)}] \
                [expr {$band_bottom - $rules(well_margin)}] \
                [expr {$x + $rules(well_margin)}] [expr {$band_top + $rules(well_margin)}]]
            lappend well_boxes $well_box
            set y_cursor [expr {$band_top + $rules(well_margin) + $rules(tap_width) \
                + $rules(well_overlap)}]
        } else {
            set y_cursor $band_top
        }
        lappend placed [dict create name $row well $well well_box $well_box sd_tracks $sd_tracks \
            gate_tracks $gate_tracks sd_terminals $sd_terminals gate_terminals $gate_terminals]
    }

    dict set plan y_cursor $y_cursor
    dict set plan right_edge $right_edge
    dict set plan rows $placed
    dict set plan tap_strips $tap_strips
    dict set plan well_boxes $well_boxes
}

# Trunks for nets that span more than one track, in a channel left of the rows and the well
proc plan_trunks {planname} {
    upvar $planname plan
    global rules
    set track_count [dict create]
    foreach row [dict get $plan rows] {
        foreach kind {sd_tracks gate_tracks} {
            dict for {net y} [dict get $row $kind] {
                dict incr track_count $net
            }
        }
    }

    set left_edge [dict get $plan x_start]
    foreach well_box [dict get $plan well_boxes] {
        set well_left [expr {[lindex $well_box 0] - $rules(tap_width) - $rules(well_overlap)}]
        if {$well_left < $left_edge} {
            set left_edge $well_left
        }
    }
    set channel_right [expr {$left_edge - $rules(ring_margin)}]
    set trunks [dict create]
    set trunk_x [expr {$channel_right - $rules(trunk_width) / 2}]
    dict for {net count} $track_count {
        if {$count > 1 && $net ne [dict get $plan ground]} {
            dict set trunks $net [list $trunk_x {}]
            incr trunk_x -$rules(trunk_pitch)
        }
    }
    dict set plan trunks $trunks
    dict set plan channel_left [expr {$trunk_x + $rules(trunk_pitch) - $rules(trunk_width) / 2}]
}

# Substrate ring around the rows, the well and the trunks, as the inner edge of its tap
proc plan_ring {planname} {
    upvar $planname plan
    global rules
    set x1 [expr {[dict get $plan channel_left] - $rules(ring_margin)}]
    set y1 [expr {-$rules(ring_margin)}]
    set x2 [expr {[dict get $plan right_edge] + $rules(ring_margin)}]
    foreach well_box [dict get $plan well_boxes] {
        set well_right [expr {[lindex $well_box 2] + $rules(tap_width) + $rules(well_overlap)}]
        if {$well_right + $rules(ring_margin) > $x2} {
            set x2 [expr {$well_right + $rules(ring_margin)}]
        }
    }
    set y2 [expr {[dict get $plan y_cursor] + $rules(ring_margin)}]
    dict set plan ring [list $x1 $y1 $x2 $y2]
    dict set plan ring_right [expr {$x2 + $rules(tap_width) / 2}]
}

# Stubs on metal1 from every terminal to its track. Collects each row's track spans and
# the vias, which are drawn last.
proc draw_stubs {planname} {
    upvar $planname plan
    global rules
    set supply [dict get $plan supply]
    set stub_half [expr {$rules(stub_width) / 2}]
    set vias {}
    set row_spans {}
    foreach row [dict get $plan rows] {
        set sd_tracks [dict get $row sd_tracks]
        set gate_tracks [dict get $row gate_tracks]

        set spans [dict create]
        foreach terminal [dict get $row sd_terminals] {
            lassign $terminal net x y
            set track [dict get $sd_tracks $net]
            rect m1 [expr {$x - $stub_half}] [expr {$track - $rules(wire_end)}] \
                [expr {$x + $stub_half}] $y
            lappend vias [list $x $track]
            dict lappend spans [list $net $track] $x
        }
        foreach terminal [dict get $row gate_terminals] {
            lassign $terminal net x y
            set track [dict get $gate_tracks $net]
            rect m1 [expr {$x - $stub_half}] [expr {$y - 80}] \
                [expr {$x + $stub_half}] [expr {$track + $rules(wire_end)}]
            lappend vias [list $x $track]
            dict lappend spans [list $net $track] $x
        }

        # the well row's supply track also lands on the well ring
        if {[dict get $row well] eq "nwell"} {
            if {![dict exists $sd_tracks $supply]} {
                error "[dict get $plan cell]: no $supply track in the well to tie its ring to"
            }
            set track [dict get $sd_tracks $supply]
            set ring_left [expr {[lindex [dict get $row well_box] 0] - $rules(tap_width) / 2}]
            lappend vias [list $ring_left $track]
            dict lappend spans [list $supply $track] $ring_left
        }
        lappend row_spans $spans
    }
    dict set plan vias $vias
    dict set plan row_spans $row_spans
}

# Tracks on metal2 over each span, out to the net's trunk or, for ground, to the ring
proc draw_tracks {planname} {
    upvar $planname plan
    global rules
    set ground [dict get $plan ground]
    set ring_right [dict get $plan ring_right]
    set trunks [dict get $plan trunks]
    set vias [dict get $plan vias]
    set half [expr {$rules(track_width) / 2}]
    set track_spans {}
    foreach spans [dict get $plan row_spans] {
        dict for {key xs} $spans {
            lassign $key net y
            set xs [lsort -integer $xs]
            set x1 [expr {[lindex $xs 0] - $rules(wire_end)}]
            set x2 [expr {[lindex $xs end] + $rules(wire_end)}]
            if {[dict exists $trunks $net]} {
                lassign [dict get $trunks $net] x ys
                lappend ys $y
                dict set trunks $net [list $x $ys]
                lappend vias [list $x $y]
                set x1 [expr {$x - $rules(wire_end)}]
            }
            if {$net eq $ground} {
                lappend vias [list $ring_right $y]
                set x2 [expr {$ring_right + $rules(wire_end)}]
            }
            rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
            lappend track_spans [list $net $x1 $y]
        }
    }
    dict set plan trunks $trunks
    dict set plan vias $vias
    dict set plan track_spans $track_spans
}

proc draw_trunks {planname} {
    upvar $planname plan
    global rules
    set half [expr {$rules(trunk_width) / 2}]
    dict for {net trunk} [dict get $plan trunks] {
        lassign $trunk x ys
        set ys [lsort -integer $ys]
        rect m1 [expr {$x - $half}] [expr {[lindex $ys 0] - $rules(wire_end)}] \
            [expr {$x + $half}] [expr {[lindex $ys end] + $rules(wire_end)}]
    }
}

# Tap ring outside the box x1 y1 x2 y2, contacts painted before the layers around them
proc tap_ring {x1 y1 x2 y2 diffusion contact} {
    global rules
    set middle [expr {$rules(tap_width) / 2}]
    set cx1 [expr {$x1 - $middle}]
    set cy1 [expr {$y1 - $middle}]
    set cx2 [expr {$x2 + $middle}]
    set cy2 [expr {$y2 + $middle}]
    foreach {layer half} [list mcon 85 m1 200 $contact 85 $diffusion $middle li 165] {
        rect $layer [expr {$cx1 - $half}] [expr {$cy1 - $half}] [expr {$cx2 + $half}] [expr {$cy1 + $half}]
        rect $layer [expr {$cx1 - $half}] [expr {$cy2 - $half}] [expr {$cx2 + $half}] [expr {$cy2 + $half}]
        rect $layer [expr {$cx1 - $half}] [expr {$cy1 - $half}] [expr {$cx1 + $half}] [expr {$cy2 + $half}]
        rect $layer [expr {$cx2 - $half}] [expr {$cy1 - $half}] [expr {$cx2 + $half}] [expr {$cy2 + $half}]
    }
}

proc draw_well {planname} {
    upvar $planname plan
    global rules
    set grow [expr {$rules(tap_width) + $rules(well_overlap)}]
    foreach well_box [dict get $plan well_boxes] {
        lassign $well_box x1 y1 x2 y2
        tap_ring $x1 $y1 $x2 $y2 nsd nsc
        rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
}

proc draw_substrate_ring {planname} {
    upvar $planname plan
    lassign [dict get $plan ring] x1 y1 x2 y2
    tap_ring $x1 $y1 $x2 $y2 psd psc
}

# Tap strips join the ring on local interconnect only, so the trunks can cross them.
proc draw_tap_strips {planname} {
    upvar $planname plan
    global rules
    lassign [dict get $plan ring] ring_x1 ring_y1 ring_x2 ring_y2
    set x1 [expr {$ring_x1 - $rules(tap_width)}]
    set x2 [expr {$ring_x2 + $rules(tap_width)}]
    foreach y [dict get $plan tap_strips] {
        set middle [expr {$y + $rules(tap_width) / 2}]
        rect psc $x1 [expr {$middle - 85}] $x2 [expr {$middle + 85}]
        rect psd $x1 $y $x2 [expr {$y + $rules(tap_width)}]
        rect li $x1 [expr {$middle - 165}] $x2 [expr {$middle + 165}]
    }
}

proc draw_vias {planname} {
    upvar $planname plan
    global rules
    set half [expr {$rules(via_size) / 2}]
    foreach via [lsort -unique [dict get $plan vias]] {
        lassign $via x y
        rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A net's label on metal 2 at the left end of its first track
proc label_track {planname net} {
    upvar $planname plan
    foreach span [dict get $plan track_spans] {
        lassign $span name x y
        if {$name eq $net} {
            box values [internal [expr {$x + 60}]] [internal [expr {$y - 130}]] \
                [internal [expr {$x + 320}]] [internal [expr {$y + 130}]]
            label $net c m2
            return
        }
    }
    error "[dict get $plan cell]: net $net has no track"
}

# Ports in the given order, ground on the substrate ring and every other net on its first track
proc draw_ports {planname ports} {
    upvar $planname plan
    global rules
    set ground [dict get $plan ground]
    lassign [dict get $plan ring] ring_x1 ring_y1
    set index 1
    foreach port $ports {
        if {$port eq $ground} {
            set x [expr {$ring_x1 - $rules(tap_width) / 2}]
            set y [expr {$ring_y1 + $rules(tap_width)}]
            box values [internal [expr {$x - 130}]] [internal [expr {$y - 130}]] \
                [internal [expr {$x + 130}]] [internal [expr {$y + 130}]]
            label $port c m1
        } else {
            label_track plan $port
        }
        port make $index
        incr index
    }
}

# Inner nets labelled without a port, so that a bench's probes and nodesets reach them in an
# extracted netlist that LVS has not named
proc draw_labels {planname nets} {
    upvar $planname plan
    foreach net $nets {
        label_track plan $net
    }
}
