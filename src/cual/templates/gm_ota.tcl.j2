# {{ header }}

# Rows run from the bottom up, each with its well and its devices in the schematic's terms.
# A transistor is {instance type w l nf source drain gate} with w per finger, the resistor
# {instance resistor l left right}. Dummies have every terminal on the ground net.
set rows {
{%- for row in rows %}
    {{ row.name }} {{ row.well }} {
{%- for device in row.devices %}
        {{ device }}
{%- endfor %}
    }
{%- endfor %}
}
set ports {{ ports }}
set ground {{ ground }}
set supply {{ supply }}

# Wiring rules in nm. Metal1 runs vertically (stubs, trunks), metal2 horizontally (tracks).
set track_width 300
set track_pitch 480
set track_offset 400
set stub_width 260
set via_size 260
set wire_end 190
set trunk_width 300
set trunk_pitch 500
set device_gap 600
set resistor_gap 1500
set band_gap 300
set tap_width 500
set well_margin 400
set well_overlap 300
set ring_margin 500

units internal
snap internal
drc off
cellname create gm_ota
load gm_ota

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

# Device cells, measured once per size
set cells [dict create]

proc transistor_cell {type w l nf} {
    global cells
    set key [list $type $w $l $nf]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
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
        error "gm_ota: contact columns of $name do not fall on an even pitch"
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
    dict set cells $key $cell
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
        error "gm_ota: resistor cell $name is not centred on its origin"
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

# Placement, one row at a time
set x_start 0
set y_cursor 0
set placed {}
set tap_strips {}
set well_box {}
set right_edge $x_start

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
        lappend tap_strips [expr {$y_cursor + $band_gap}]
        set y_cursor [expr {$y_cursor + 2 * $band_gap + $tap_width}]
    }

    # source and drain tracks below the devices
    if {$well eq "nwell"} {
        set well_bottom [expr {$y_cursor + 2 * $band_gap}]
        set band_bottom [expr {$well_bottom + $well_overlap + $tap_width + $well_margin}]
    } else {
        set band_bottom [expr {$y_cursor + $band_gap}]
    }
    set base [expr {$band_bottom + $wire_end + ([llength $sd_nets] - 1) * $track_pitch \
        + $track_offset}]
    set sd_tracks [dict create]
    set index 0
    foreach net $sd_nets {
        dict set sd_tracks $net [expr {$base - $track_offset - $index * $track_pitch}]
        incr index
    }

    # devices side by side, bottoms on the base line
    set x $x_start
    set top $base
    set previous ""
    set sd_terminals {}
    set gate_terminals {}
    foreach device $devices {
        set type [lindex $device 1]
        if {$previous ne ""} {
            if {$type eq "resistor" || $previous eq "resistor"} {
                incr x $resistor_gap
            } else {
                incr x $device_gap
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
    if {$x > $right_edge} {
        set right_edge $x
    }

    # gate tracks above the devices
    set gate_tracks [dict create]
    set index 0
    foreach net $gate_nets {
        dict set gate_tracks $net [expr {$top + $track_offset + $index * $track_pitch}]
        incr index
    }
    set band_top [expr {$top + $track_offset + ([llength $gate_nets] - 1) * $track_pitch \
        + $wire_end}]

    if {$well eq "nwell"} {
        set well_box [list [expr {$x_start - $well_margin}] [expr {$band_bottom - $well_margin}] \
            [expr {$x + $well_margin}] [expr {$band_top + $well_margin}]]
        set y_cursor [expr {$band_top + $well_margin + $tap_width + $well_overlap}]
    } else {
        set y_cursor $band_top
    }
    lappend placed [dict create name $row well $well sd_tracks $sd_tracks \
        gate_tracks $gate_tracks sd_terminals $sd_terminals gate_terminals $gate_terminals]
}

# Trunks for nets that span more than one track
set track_count [dict create]
foreach row $placed {
    foreach kind {sd_tracks gate_tracks} {
        dict for {net y} [dict get $row $kind] {
            dict incr track_count $net
        }
    }
}
set left_edge $x_start
if {$well_box ne {}} {
    set left_edge [expr {[lindex $well_box 0] - $tap_width - $well_overlap}]
}
set channel_right [expr {$left_edge - $ring_margin}]
set trunks [dict create]
set trunk_x [expr {$channel_right - $trunk_width / 2}]
dict for {net count} $track_count {
    if {$count > 1 && $net ne $ground} {
        dict set trunks $net [list $trunk_x {}]
        incr trunk_x -$trunk_pitch
    }
}
set channel_left [expr {$trunk_x + $trunk_pitch - $trunk_width / 2}]

# Substrate ring, inner edge
set ring_x1 [expr {$channel_left - $ring_margin}]
set ring_y1 [expr {-$ring_margin}]
set ring_x2 [expr {$right_edge + $ring_margin}]
if {$well_box ne {}} {
    set well_right [expr {[lindex $well_box 2] + $tap_width + $well_overlap}]
    if {$well_right + $ring_margin > $ring_x2} {
        set ring_x2 [expr {$well_right + $ring_margin}]
    }
}
set ring_y2 [expr {$y_cursor + $ring_margin}]
set ring_right [expr {$ring_x2 + $tap_width / 2}]

# Stubs from every terminal to its track, vias drawn last
set vias {}
set track_spans {}
foreach row $placed {
    set sd_tracks [dict get $row sd_tracks]
    set gate_tracks [dict get $row gate_tracks]
    set stub_half [expr {$stub_width / 2}]

    set spans [dict create]
    foreach terminal [dict get $row sd_terminals] {
        lassign $terminal net x y
        set track [dict get $sd_tracks $net]
        rect m1 [expr {$x - $stub_half}] [expr {$track - $wire_end}] [expr {$x + $stub_half}] $y
        lappend vias [list $x $track]
        dict lappend spans [list $net $track] $x
    }
    foreach terminal [dict get $row gate_terminals] {
        lassign $terminal net x y
        set track [dict get $gate_tracks $net]
        rect m1 [expr {$x - $stub_half}] [expr {$y - 80}] [expr {$x + $stub_half}] [expr {$track + $wire_end}]
        lappend vias [list $x $track]
        dict lappend spans [list $net $track] $x
    }

    # the load row's supply track also lands on the well ring
    if {[dict get $row well] eq "nwell"} {
        if {![dict exists $sd_tracks $supply]} {
            error "gm_ota: no $supply track in the well to tie its ring to"
        }
        set track [dict get $sd_tracks $supply]
        set ring_left [expr {[lindex $well_box 0] - $tap_width / 2}]
        lappend vias [list $ring_left $track]
        dict lappend spans [list $supply $track] $ring_left
    }

    dict for {key xs} $spans {
        lassign $key net y
        set xs [lsort -integer $xs]
        set x1 [expr {[lindex $xs 0] - $wire_end}]
        set x2 [expr {[lindex $xs end] + $wire_end}]
        if {[dict exists $trunks $net]} {
            lassign [dict get $trunks $net] x ys
            lappend ys $y
            dict set trunks $net [list $x $ys]
            lappend vias [list $x $y]
            set x1 [expr {$x - $wire_end}]
        }
        if {$net eq $ground} {
            lappend vias [list $ring_right $y]
            set x2 [expr {$ring_right + $wire_end}]
        }
        set half [expr {$track_width / 2}]
        rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        lappend track_spans [list $net $x1 $y]
    }
}

# Trunks
dict for {net trunk} $trunks {
    lassign $trunk x ys
    set ys [lsort -integer $ys]
    set half [expr {$trunk_width / 2}]
    rect m1 [expr {$x - $half}] [expr {[lindex $ys 0] - $wire_end}] \
        [expr {$x + $half}] [expr {[lindex $ys end] + $wire_end}]
}

# Tap rings, contacts painted before the layers around them
proc tap_ring {x1 y1 x2 y2 diffusion contact} {
    global tap_width
    set middle [expr {$tap_width / 2}]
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

if {$well_box ne {}} {
    lassign $well_box x1 y1 x2 y2
    tap_ring $x1 $y1 $x2 $y2 nsd nsc
    set grow [expr {$tap_width + $well_overlap}]
    rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
}
tap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 psd psc

# Tap strips join the ring on local interconnect only, so the trunks can cross them.
foreach y $tap_strips {
    set x1 [expr {$ring_x1 - $tap_width}]
    set x2 [expr {$ring_x2 + $tap_width}]
    set middle [expr {$y + $tap_width / 2}]
    rect psc $x1 [expr {$middle - 85}] $x2 [expr {$middle + 85}]
    rect psd $x1 $y $x2 [expr {$y + $tap_width}]
    rect li $x1 [expr {$middle - 165}] $x2 [expr {$middle + 165}]
}

# Vias
set via_half [expr {$via_size / 2}]
foreach via [lsort -unique $vias] {
    lassign $via x y
    rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# Ports in the schematic's order, on the left end of each net's first track
set index 1
foreach port $ports {
    if {$port eq $ground} {
        set x [expr {$ring_x1 - $tap_width / 2}]
        set y [expr {$ring_y1 + $tap_width}]
        box values [internal [expr {$x - 130}]] [internal [expr {$y - 130}]] \
            [internal [expr {$x + 130}]] [internal [expr {$y + 130}]]
        label $port c m1
    } else {
        set found 0
        foreach span $track_spans {
            lassign $span net x y
            if {$net eq $port} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "gm_ota: port $port has no track"
        }
        box values [internal [expr {$x + 60}]] [internal [expr {$y - 130}]] \
            [internal [expr {$x + 320}]] [internal [expr {$y + 130}]]
        label $port c m2
    }
    port make $index
    incr index
}

select top cell
puts "gm_ota: bounding box [selection_nm] nm"
select clear
gds write gm_ota
quit -noprompt
