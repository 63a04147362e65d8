# ==============================================================================
# pump_core.tcl : drawn two-branch Dickson pump core
# ==============================================================================
# Run from the project root by make gds.

set out_dir  build/gds
set work_dir build/gds/cells
file mkdir $work_dir

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Branch a is drawn left of the y axis and branch b as its mirror image, so
# every x passes through this sign.
set side 1

proc snap_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x0 y0 x1 y1} {
    global side
    set xa [snap_um [expr {$side * $x0}]]
    set xb [snap_um [expr {$side * $x1}]]
    if {$xa > $xb} {set swap $xa; set xa $xb; set xb $swap}
    set ya [snap_um [expr {min($y0, $y1)}]]
    set yb [snap_um [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc rect {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

proc hbar {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vbar {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc via1_at {x y {width 0.26} {height 0.26}} {
    set_box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::via1_draw
}

proc via2_at {x y {width 0.4} {height 0.4}} {
    set_box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::via2_draw
}

proc via3_at {x y {width 0.4} {height 0.4}} {
    set_box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::via3_draw
}

# m1 up to m3 or m4 at one point, with m2 and m3 pads large enough for both
proc stack_m1_m3 {x y} {
    via1_at $x $y 0.4 0.4
    via2_at $x $y
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc stack_m2_m4 {x y} {
    via2_at $x $y
    via3_at $x $y
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

proc place {cell x y} {
    global side
    set xs [snap_um [expr {$side * $x}]]
    set ys [snap_um $y]
    box values ${xs}um ${ys}um ${xs}um ${ys}um
    getcell $cell child 0 0 parent ${xs}um ${ys}um
}

proc port_label {name layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc net_label {name layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Device cells and their geometry
# ------------------------------------------------------------------------------
# Each generated cell is written once and read back, so that the wiring
# follows the generator's own contacts rather than copies of its rules.

proc read_rects {path} {
    set shapes [dict create]
    set layer ""
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] \
                                             [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict set shapes bbox [list [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] \
                                             [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]]
        }
    }
    close $handle
    return $shapes
}

proc outline {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# MOSFET: source/drain strips, gate pads and top guard-ring strip
proc mos_cell {cell} {
    global work_dir
    set shapes [read_rects [file join $work_dir $cell.mag]]
    set contacts [dict get $shapes viali]

    set strips {}
    foreach r $contacts {
        lassign $r x0 y0 x1 y1
        if {$y1 - $y0 > 0.3 && $x1 - $x0 < 0.3} {lappend strips $r}
    }
    set strips [lsort -real -index 0 $strips]
    lassign [outline $strips] sx0 sy0 sx1 sy1

    set pads {}
    set ring {}
    foreach r $contacts {
        lassign $r x0 y0 x1 y1
        if {$y1 < $sy0} {lappend pads $r}
        if {$y0 > $sy1} {lappend ring $r}
    }

    set wells {}
    foreach layer {nwell pwell} {
        if {[dict exists $shapes $layer]} {set wells [concat $wells [dict get $shapes $layer]]}
    }
    set extent [outline [concat [dict get $shapes bbox] $wells]]

    set strip_x {}
    foreach r $strips {
        lappend strip_x [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    lassign [outline $pads] px0 py0 px1 py1
    lassign [outline $ring] rx0 ry0 rx1 ry1
    return [dict create cell $cell strip_x $strip_x \
        diff_y0 [expr {$sy0 - 0.06}] diff_y1 [expr {$sy1 + 0.06}] \
        pad_y0 [expr {$py0 - 0.03}] pad_y1 [expr {$py1 + 0.03}] \
        ring_y0 [expr {$ry0 - 0.03}] ring_y1 [expr {$ry1 + 0.03}] \
        ring_x0 $rx0 ring_x1 $rx1 extent $extent]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Capacitor rows from the bottom: stage 1, then the lower and upper units of
# stages 2, 3 and 4. Each lower unit sits directly under its upper unit.

set pitch_x     24.6
set pitch_y     24.8
set plate_x     12.03
set plate_y     11.3
set top_y       10.905
set array_right -18.7
set columns     4

# Deep n-wells keep 6.3 um apart, across the axis and along each column.
set diode_x     -9.65
set diode_y     {-5 37.2 86.8 136.4 156}
set well_half   6.5

proc column_x {index} {
    global array_right plate_x pitch_x columns
    return [expr {$array_right - $plate_x - $pitch_x * ($columns - 1 - $index)}]
}

proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

set array_left [expr {[column_x 0] - $plate_x}]

# driver column, from the array outwards
set gnd_x      [expr {$array_left - 3.0}]
set out_x      [expr {$array_left - 5.2}]
set nmos_right [expr {$array_left - 6.0}]
set device_gap 3.0

# m3 bus under each row, kept 1.34 um clear of the capacitor below (capm.11)
set bus_height 1.0

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]
set diode [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_11v0 w 5 l 5]

# final driver, then the three pre-driver stages
set driver(final,n) [list nfet 4   6]
set driver(final,p) [list pfet 4   15]
set driver(1,n)     [list nfet 1.5 1]
set driver(1,p)     [list pfet 4   1]
set driver(2,n)     [list nfet 4.5 1]
set driver(2,p)     [list pfet 4   3]
set driver(3,n)     [list nfet 4   3]
set driver(3,p)     [list pfet 4   8]

set root [pwd]
cd $work_dir
foreach key [array names driver] {
    lassign $driver($key) type width fingers
    set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 \
        w $width l 0.5 nf $fingers topc 0 botc 1 viagt 100]
}
writeall force
cd $root

foreach key [array names driver] {
    set geometry($key) [mos_cell $cells($key)]
}

# widest n and p devices set the rail positions
set nmos_width 0
set pmos_width 0
foreach stage {final 1 2 3} {
    lassign [dict get $geometry($stage,n) extent] x0 y0 x1 y1
    set nmos_width [expr {max($nmos_width, $x1 - $x0)}]
    lassign [dict get $geometry($stage,p) extent] x0 y0 x1 y1
    set pmos_width [expr {max($pmos_width, $x1 - $x0)}]
}
set pmos_left [expr {$nmos_right - $nmos_width - $device_gap - $pmos_width}]
set vcc_x     [expr {$pmos_left - 2.0}]
set line_x(local) [expr {$pmos_left - 4.5}]
set line_x(odd)   [expr {$pmos_left - 5.7}]
set line_x(even)  [expr {$pmos_left - 6.9}]
set line_x(clk1)  [expr {$pmos_left - 8.1}]
set line_x(clk2)  [expr {$pmos_left - 9.3}]

load pump_core -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Inverter
# ------------------------------------------------------------------------------
# The p device sits outside, the n device next to the array. Both gates are
# joined by one m1 bar under the diffusions, the drains by one m2 bar, and the
# sources rise in m1 to their own guard ring, which is tied to its rail.
# Returns the drain bar height and the gate bar extent.

proc inverter {stage base_y} {
    global geometry cells nmos_right pmos_left gnd_x vcc_x

    set gn $geometry($stage,n)
    set gp $geometry($stage,p)
    lassign [dict get $gn extent] nx0 ny0 nx1 ny1
    lassign [dict get $gp extent] px0 py0 px1 py1
    set n_x [expr {$nmos_right - $nx1}]
    set n_y [expr {$base_y - [dict get $gn diff_y0]}]
    set p_x [expr {$pmos_left - $px0}]
    set p_y [expr {$base_y - [dict get $gp diff_y0]}]
    place [dict get $gn cell] $n_x $n_y
    place [dict get $gp cell] $p_x $p_y

    # gate bar
    set gate_y0 [expr {min([dict get $gn pad_y0] + $n_y, [dict get $gp pad_y0] + $p_y)}]
    set gate_y1 [expr {max([dict get $gn pad_y1] + $n_y, [dict get $gp pad_y1] + $p_y)}]
    set n_strips [dict get $gn strip_x]
    set p_strips [dict get $gp strip_x]
    set gate_x1 [expr {$n_x + [lindex $n_strips end]}]
    rect m1 [expr {$p_x + [lindex $p_strips 0]}] $gate_y0 $gate_x1 $gate_y1

    # drain bar
    set top [expr {min([dict get $gn diff_y1] + $n_y, [dict get $gp diff_y1] + $p_y)}]
    set drain_y [expr {$top - 0.35}]
    set drains {}
    foreach {device x0 y0} [list $gn $n_x $n_y $gp $p_x $p_y] {
        set index 0
        foreach x [dict get $device strip_x] {
            set strip_x [expr {$x0 + $x}]
            if {$index % 2} {
                via1_at $strip_x $drain_y 0.26 0.4
                lappend drains $strip_x
            } else {
                # source up to the guard ring
                rect m1 [expr {$strip_x - 0.115}] [expr {[dict get $device diff_y1] + $y0 - 0.1}] \
                        [expr {$strip_x + 0.115}] [expr {[dict get $device ring_y0] + $y0 + 0.1}]
            }
            incr index
        }
    }
    set drains [lsort -real $drains]
    hbar m2 [lindex $drains 0] [lindex $drains end] $drain_y 0.4

    # guard rings to the rails
    set n_ring_y [expr {([dict get $gn ring_y0] + [dict get $gn ring_y1]) / 2.0 + $n_y}]
    set n_ring_x [expr {[dict get $gn ring_x1] + $n_x}]
    hbar m1 [expr {$n_ring_x - 0.5}] [expr {$gnd_x + 0.2}] $n_ring_y 0.4
    via1_at $gnd_x $n_ring_y 0.4 0.4

    set p_ring_y [expr {([dict get $gp ring_y0] + [dict get $gp ring_y1]) / 2.0 + $p_y}]
    set p_ring_x [expr {[dict get $gp ring_x0] + $p_x}]
    hbar m1 [expr {$vcc_x - 0.2}] [expr {$p_ring_x + 0.5}] $p_ring_y 0.4
    stack_m1_m3 $vcc_x $p_ring_y

    return [list $drain_y [lindex $drains 0] [lindex $drains end] \
                 [expr {($gate_y0 + $gate_y1) / 2.0}] $gate_x1]
}

# gate bar out to a vertical m2 line
proc gate_from_line {gate line_x} {
    lassign $gate drain_y drain_x0 drain_x1 gate_y
    hbar m1 [expr {$line_x - 0.2}] [expr {$drain_x0}] $gate_y 0.28
    via1_at $line_x $gate_y 0.4 0.4
}

# drain bar out to a vertical m2 line
proc drain_to_line {gate line_x} {
    lassign $gate drain_y drain_x0 drain_x1
    hbar m2 [expr {$line_x - 0.2}] $drain_x0 $drain_y 0.4
}

# ------------------------------------------------------------------------------
# Branch
# ------------------------------------------------------------------------------

proc branch {name} {
    global mim diode columns pitch_y plate_x plate_y top_y array_left array_right
    global out_x gnd_x vcc_x line_x diode_x diode_y well_half bus_height

    # row contents: top net, bottom net
    set rows [list \
        [list ${name}1 plate_${name}1] \
        [list ${name}m2 plate_${name}2] [list ${name}2 ${name}m2] \
        [list ${name}m3 plate_${name}3] [list ${name}3 ${name}m3] \
        [list ${name}m4 plate_${name}4] [list ${name}4 ${name}m4]]

    # ---- capacitors
    for {set row 0} {$row < 7} {incr row} {
        set used [expr {$row == 0 ? 2 : $columns}]
        for {set column 0} {$column < $used} {incr column} {
            place $mim [column_x $column] [row_y $row]
        }
    }

    # ---- bottom plates of a row as one sheet, with its bus underneath
    # A plate of another net closer than 1.34 um to a capacitor breaks capm.11,
    # so the plates of a row are merged and the rows kept 2.6 um apart.
    foreach row {0 1 2 3 4 5 6} {
        set y [row_y $row]
        set used [expr {$row == 0 ? 2 : $columns}]
        set x1 [expr {[column_x [expr {$used - 1}]] + $plate_x}]
        set x0 [expr {$row % 2 == 1 || $row == 0 ? $out_x : $array_left}]
        rect m3 $array_left [expr {$y - $plate_y}] $x1 [expr {$y + $plate_y}]
        rect m3 $x0 [expr {$y - $plate_y - $bus_height}] $x1 [expr {$y - $plate_y}]
    }

    # ---- lower top plates up to the middle-node bus
    foreach row {1 3 5} {
        set y [row_y $row]
        for {set column 0} {$column < $columns} {incr column} {
            set x [column_x $column]
            rect m4 [expr {$x - 4}] [expr {$y + $top_y - 0.1}] [expr {$x + 4}] [expr {$y + $plate_y + 2.0}]
            set_box [expr {$x - 3.5}] [expr {$y + $plate_y + 1.5}] [expr {$x + 3.5}] [expr {$y + $plate_y + 1.9}]
            sky130::via3_draw
        }
    }

    # ---- pump node buses (m4) out to the diode column
    foreach row {0 2 4 6} node {1 2 3 4} {
        set y [row_y $row]
        set used [expr {$row == 0 ? 2 : $columns}]
        for {set column 0} {$column < $used} {incr column} {
            set x [column_x $column]
            rect m4 [expr {$x - 4}] [expr {$y + $top_y - 0.1}] [expr {$x + 4}] [expr {$y + $plate_y + 0.6}]
        }
        set bus_y [expr {$y + $plate_y + 1.1}]
        rect m4 $array_left [expr {$y + $plate_y + 0.3}] [expr {$diode_x + 0.35}] [expr {$y + $plate_y + 1.9}]

        # The last diode sits below the top bus to save height, so that bus
        # drops in m4 to the m2 line under the diode.
        set line_top [expr {[lindex $diode_y $node] - $well_half - 1.0}]
        set stack_y [expr {min($bus_y, $line_top)}]
        vbar m4 $diode_x $stack_y $bus_y 1.6
        stack_m2_m4 $diode_x $stack_y
    }

    # ---- net labels
    foreach row {0 1 2 3 4 5 6} label [list plate_${name}1 plate_${name}2 ${name}m2 plate_${name}3 ${name}m3 plate_${name}4 ${name}m4] {
        set y [expr {[row_y $row] - $plate_y - $bus_height / 2.0}]
        net_label $label m3 [expr {$array_left + 1}] [expr {$y - 0.3}] [expr {$array_left + 2}] [expr {$y + 0.3}]
    }
    foreach row {0 2 4 6} label [list ${name}1 ${name}2 ${name}3 ${name}4] {
        set y [expr {[row_y $row] + $plate_y + 1.1}]
        net_label $label m4 [expr {$array_right + 0.5}] [expr {$y - 0.3}] [expr {$array_right + 1.5}] [expr {$y + 0.3}]
    }

    # ---- diodes
    for {set index 0} {$index < 5} {incr index} {
        set y [lindex $diode_y $index]
        place $diode $diode_x $y
        set_box [expr {$diode_x - $well_half}] [expr {$y - $well_half}] \
                [expr {$diode_x + $well_half}] [expr {$y + $well_half}]
        sky130::mvdeep_nwell_draw
        # n-well ring joined to the p-well ring (anode) on both sides
        foreach direction {-1 1} {
            set x_inner [expr {$diode_x + $direction * 3.0}]
            set x_outer [expr {$diode_x + $direction * ($well_half + 0.05)}]
            rect li $x_inner [expr {$y - 0.4}] $x_outer [expr {$y + 0.4}]
        }

        # The anode is reached through the n-well ring only, so a well tie
        # that is missing or on the wrong net shows up in LVS.
        set ring_y [expr {$y - $well_half - 0.03}]
        rect li [expr {$diode_x - 0.5}] [expr {$ring_y - 0.17}] [expr {$diode_x + 0.5}] [expr {$ring_y + 0.17}]
        set_box [expr {$diode_x - 0.25}] [expr {$ring_y - 0.085}] [expr {$diode_x + 0.25}] [expr {$ring_y + 0.085}]
        sky130::mcon_draw horz
        via1_at $diode_x $ring_y 0.4 0.4
    }

    # cathode of each diode up to the anode of the next
    for {set index 0} {$index < 4} {incr index} {
        set y0 [lindex $diode_y $index]
        set y1 [expr {[lindex $diode_y [expr {$index + 1}]] - $well_half - 0.03}]
        via1_at $diode_x $y0 0.4 0.4
        vbar m2 $diode_x $y0 $y1 0.6
    }
    via1_at $diode_x [lindex $diode_y 4] 0.4 0.4
}

# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------
# Final drivers sit at the height of their plate bus. The odd chain lies
# between the stage-2 and stage-3 drivers and the even chain above it, each
# stage feeding the next one upwards.

proc drivers {name odd_clock even_clock} {
    global out_x gnd_x vcc_x line_x pitch_y plate_y bus_height geometry

    set bus_y {}
    foreach row {0 1 3 5} {
        lappend bus_y [expr {[row_y $row] - $plate_y - $bus_height / 2.0}]
    }
    set final_y0 [dict get $geometry(final,n) diff_y0]
    set final_y1 [dict get $geometry(final,n) diff_y1]
    set final {}
    foreach y $bus_y {
        set base [expr {$y + 0.35 - 4.0}]
        set gate [inverter final $base]
        lassign $gate drain_y drain_x0 drain_x1
        hbar m2 $drain_x1 [expr {$out_x + 0.2}] $drain_y 0.4
        via2_at $out_x $drain_y
        lappend final $gate
    }

    set odd  [list [inverter 1 20] [inverter 2 30] [inverter 3 42]]
    set even [list [inverter 1 70] [inverter 2 80] [inverter 3 92]]

    # chains
    foreach chain [list $odd $even] output [list odd even] {
        foreach from [lrange $chain 0 end-1] to [lrange $chain 1 end] {
            drain_to_line $from $line_x(local)
            gate_from_line $to $line_x(local)
            vbar m2 $line_x(local) [lindex $from 0] [lindex $to 3] 0.4
        }
        drain_to_line [lindex $chain end] $line_x($output)
    }

    # last pre-driver stage to its final drivers
    lassign $final f1 f2 f3 f4
    foreach {upper lower} [list $f1 $f3 $f2 $f4] line {odd even} {
        gate_from_line $upper $line_x($line)
        gate_from_line $lower $line_x($line)
        vbar m2 $line_x($line) [lindex $upper 3] [lindex $lower 3] 0.4
    }

    # clocks from the bottom buses
    set clock_y(clk_a) -20.0
    set clock_y(clk_b) -21.2
    gate_from_line [lindex $odd 0] $line_x(clk1)
    vbar m2 $line_x(clk1) $clock_y($odd_clock) [lindex [lindex $odd 0] 3] 0.4
    via1_at $line_x(clk1) $clock_y($odd_clock) 0.4 0.4
    gate_from_line [lindex $even 0] $line_x(clk2)
    vbar m2 $line_x(clk2) $clock_y($even_clock) [lindex [lindex $even 0] 3] 0.4
    via1_at $line_x(clk2) $clock_y($even_clock) 0.4 0.4

    # rails
    set top [expr {[lindex [lindex $final 3] 0] + 4.0}]
    vbar m2 $gnd_x -25.0 $top 2.0
    vbar m3 $vcc_x -23.0 $top 2.0
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

foreach name {a b} sign {1 -1} odd_clock {clk_a clk_b} even_clock {clk_b clk_a} {
    set side $sign
    branch $name
    drivers $name $odd_clock $even_clock
}
set side 1

# shared buses along the bottom
set edge [expr {$line_x(clk2) - 0.6}]
hbar m1 $edge [expr {-$edge}] -20.0 0.5
hbar m1 $edge [expr {-$edge}] -21.2 0.5
hbar m3 [expr {$vcc_x - 1.0}] [expr {1.0 - $vcc_x}] -23.0 1.0
hbar m2 [expr {$gnd_x - 1.0}] [expr {1.0 - $gnd_x}] -24.5 1.0

# vin and vpgm between the two diode columns
set vin_y  [expr {[lindex $diode_y 0] - $well_half - 0.03}]
set vpgm_y [lindex $diode_y 4]
hbar m2 $diode_x [expr {-$diode_x}] $vin_y 0.6
hbar m2 $diode_x [expr {-$diode_x}] $vpgm_y 0.6

# ports
port_label clk_a m1 [expr {$edge + 0.2}] -20.2 [expr {$edge + 0.6}] -19.8
port_label clk_b m1 [expr {$edge + 0.2}] -21.4 [expr {$edge + 0.6}] -21.0
port_label vin   m2 -0.3 [expr {$vin_y - 0.2}] 0.3 [expr {$vin_y + 0.2}]
port_label vpgm  m2 -0.3 [expr {$vpgm_y - 0.2}] 0.3 [expr {$vpgm_y + 0.2}]
port_label vcc   m3 -0.5 -23.3 0.5 -22.7
port_label gnd   m2 -0.5 -24.8 0.5 -24.2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "pump_core bounding box (um): [box values]"
drc style drc(full)
drc catchup
drc check
puts "pump_core Magic DRC count: [drc list count total]"
gds write [file join $out_dir pump_core.gds]
quit -noprompt
