# Magic procedures for the block's tiles, sourced by each tile's generated script.
# cual.layout.tiles computes every coordinate (nm, on the 5 nm grid); these draw the features.

proc internal {nm} {
    return [expr {int(round($nm / 5.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc start_tile {name} {
    units internal
    snap internal
    drc off
    cellname create $name
    load $name
}

# Source or drain column through a diffusion from y1 to y2: contacts, local interconnect
# and a metal1 strap as wide as a via.
proc column {diffusion x y1 y2} {
    rect li [expr {$x - 85}] [expr {$y1 - 20}] [expr {$x + 85}] [expr {$y2 + 20}]
    rect ${diffusion}c [expr {$x - 85}] [expr {$y1 + 60}] [expr {$x + 85}] [expr {$y2 - 60}]
    rect mcon [expr {$x - 85}] [expr {$y1 + 60}] [expr {$x + 85}] [expr {$y2 - 60}]
    rect m1 [expr {$x - 130}] $y1 [expr {$x + 130}] $y2
}

# Gate contact centred at x y on poly already drawn, with its metal1 pad
proc gate_contact {x y half} {
    rect li [expr {$x - $half}] [expr {$y - 85}] [expr {$x + $half}] [expr {$y + 85}]
    rect polycont [expr {$x - 85}] [expr {$y - 85}] [expr {$x + 85}] [expr {$y + 85}]
    rect mcon [expr {$x - 85}] [expr {$y - 85}] [expr {$x + 85}] [expr {$y + 85}]
    set pad [expr {$half > 130 ? $half - 20 : 130}]
    rect m1 [expr {$x - $pad}] [expr {$y - 130}] [expr {$x + $pad}] [expr {$y + 130}]
}

# Metal1 comes from the strap, pad or ring under the via; metal2 reaches further along x.
proc via1 {x y} {
    rect m1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
    rect m2 [expr {$x - 165}] [expr {$y - 150}] [expr {$x + 165}] [expr {$y + 150}]
    rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 190}] [expr {$y - 150}] [expr {$x + 190}] [expr {$y + 150}]
    rect m3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
}

# Tap ring whose diffusion runs from the box x1 y1 x2 y2 outward by width, with contacts along the
# middle of each side. A side named in bare has none, and the sides' contacts stop short of it,
# so that a tile stacked on another shares the lower tile's contacts.
proc tap_ring {x1 y1 x2 y2 width diffusion contact {bare {}}} {
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    foreach {a b c d} [list $ox1 $oy1 $ox2 $y1  $ox1 $y2 $ox2 $oy2  $ox1 $oy1 $x1 $oy2  $x2 $oy1 $ox2 $oy2] {
        rect $diffusion $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
    }
    set m [expr {$width / 2}]
    set low [expr {[lsearch -exact $bare bottom] >= 0 ? $y1 + 200 : $oy1 + $m}]
    set high [expr {[lsearch -exact $bare top] >= 0 ? $y2 - 200 : $oy2 - $m}]
    set sides [dict create \
        bottom [list [expr {$ox1 + $m}] [expr {$oy1 + $m}] [expr {$ox2 - $m}] [expr {$oy1 + $m}]] \
        top [list [expr {$ox1 + $m}] [expr {$oy2 - $m}] [expr {$ox2 - $m}] [expr {$oy2 - $m}]] \
        left [list [expr {$ox1 + $m}] $low [expr {$ox1 + $m}] $high] \
        right [list [expr {$ox2 - $m}] $low [expr {$ox2 - $m}] $high]]
    dict for {side line} $sides {
        if {[lsearch -exact $bare $side] >= 0} {
            continue
        }
        lassign $line a b c d
        rect $contact [expr {$a - 85}] [expr {$b - 85}] [expr {$c + 85}] [expr {$d + 85}]
        rect mcon [expr {$a - 85}] [expr {$b - 85}] [expr {$c + 85}] [expr {$d + 85}]
    }
}

# A poly resistor from the kit's generator, turned to lie along x, its drawn box's lower left
# corner at x y
proc kit_resistor {model instance l x y} {
    set name [magic::gencell_makecell sky130::$model l [expr {$l / 1000.0}] guard 0 full_metal 1]
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    getcell $name 90
    identify $instance
    select clear
}

# the degeneration resistor
proc resistor {instance l x y} {
    kit_resistor sky130_fd_pr__res_high_po_0p35 $instance $l $x $y
}

# A port label on a metal box
proc port_label {name index layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name c $layer
    port make $index
}

proc place_tile {instance name x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    getcell $name
    identify $instance
    select clear
}

# Magic's own rule check, printed for the build log
proc report_drc {name} {
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "$name: Magic DRC errors $count"
    if {$count > 0} {
        puts [drc listall why]
    }
    drc off
}

proc finish_tile {name} {
    select top cell
    set values {}
    foreach value [select bbox] {
        lappend values [expr {$value * 5}]
    }
    select clear
    puts "$name: bounding box $values nm"
}

# Divider

# a unit of the divider
proc xhigh_resistor {instance l x y} {
    kit_resistor sky130_fd_pr__res_xhigh_po_0p35 $instance $l $x $y
}

# MIM plates

# Metal4 goes down first, so that the contacts painted over it keep their type.
proc via3_run {x1 y1 x2 y2} {
    rect m4 [expr {$x1 - 5}] [expr {$y1 - 5}] [expr {$x2 + 5}] [expr {$y2 + 5}]
    rect via3 $x1 $y1 $x2 $y2
}

# Magic's via4 is its own metal4; metal5 reaches 120 beyond it
proc via4_run {x1 y1 x2 y2} {
    rect m5 [expr {$x1 - 120}] [expr {$y1 - 120}] [expr {$x2 + 120}] [expr {$y2 + 120}]
    rect via4 $x1 $y1 $x2 $y2
}

# Metal4 over mimcc from x1 y1 to x2 y2, the contacts leaving the column c1 to c2 for a via4 run,
# since Magic cannot stack a via4 on mimcc
proc top_plate {x1 y1 x2 y2 c1 c2} {
    rect m4 [expr {$x1 - 5}] [expr {$y1 - 5}] [expr {$x2 + 5}] [expr {$y2 + 5}]
    rect mimcc $x1 $y1 $c1 $y2
    rect mimcc $c2 $y1 $x2 $y2
}

# A pin: metal3 from y1 to y2, lifted by via3 and via4 to a strap that ends over y2 to y3
proc pin_stack {x1 y1 x2 y2 y3} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y3
    via3_run [expr {$x1 + 40}] [expr {$y1 + 5}] [expr {$x2 - 40}] $y2
    via4_run $x1 $y2 $x2 $y3
}
