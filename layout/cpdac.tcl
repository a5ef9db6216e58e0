# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/cpdac.tcl
# Each device row has its gate tracks (Metal3) above it, its source and drain
# tracks (Metal3) below it, and a tap ring around it. Nets that reach more than
# one track run on Metal4 columns across the rows. Rows are planned first, the
# columns placed from the plan, and the tracks of each row then packed so that
# tracks apart in x share a level.

set out [expr {[info exists env(CPDAC_GDS)] ? $env(CPDAC_GDS) : "build/layout/cpdac.gds"}]

drc off
snap internal
cellname rename (UNNAMED) cpdac
units microns

# GEOMETRY (um)
set track_pitch 0.6
set track_width 0.3
set column_pitch 0.6
set column_width 0.3
set unit_gap 0.55
set ring_width 0.6
set ring_gap 0.6
set row_gap 1.5

proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# DEVICE CELLS
# One cell for each type and size, drawn by the kit's generator with the
# gate contact on top only, so that the space below the device is free.
# On short gates the generator puts the gate pad's Metal2 within 0.21 um of
# the drain pad's corner, so the gate contact is lifted by 0.15 um there.
proc gate_lift {l} {
    return [expr {$l < 0.3 ? 0.15 : 0.0}]
}

proc devcell {type w l} {
    set name [string map {. p} "u${type}_${w}_${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        set params [dict merge [sg13g2::sg13_lv_${type}mos_defaults] \
            [dict create w $w l $l nf 1 m 1 guard 0 botc 0 topc 1 \
                 gate_to_polycont [expr {0.22 + [gate_lift $l]}]]]
        sg13g2::sg13_lv_${type}mos_draw $params
        load cpdac
        units microns
    }
    return $name
}

# UNIT SEQUENCES
# Spreads the units of a group evenly, mirrored about the middle, so that
# each device has its centroid at the middle of the array.
proc spread {counts} {
    set total 0
    foreach {name count} $counts { incr total $count }
    set placed [dict create]
    foreach {name count} $counts { dict set placed $name 0 }
    set sequence {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        set most -1e9
        foreach {name count} $counts {
            set lack [expr {double($count) * ($slot + 1) / $total - [dict get $placed $name]}]
            if {$count > [dict get $placed $name] && $lack > $most + 1e-9} {
                set best $name
                set most $lack
            }
        }
        lappend sequence $best
        dict incr placed $best
    }
    return $sequence
}

proc centroid {counts rows per_row} {
    set total 0
    foreach {name count} $counts { incr total $count }
    lappend counts dummy [expr {$rows * $per_row - $total}]
    set half {}
    set middle {}
    foreach {name count} $counts {
        lappend half $name [expr {$count / 2}]
        if {$count % 2} { lappend middle $name }
    }
    set first [spread $half]
    set sequence [concat $first $middle [lreverse $first]]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $sequence [expr {$row * $per_row}] [expr {($row + 1) * $per_row - 1}]]
    }
    return $result
}

# ROW PLAN
# A unit is {type w l drain gate source}. A row's stubs are the x of every
# terminal, kept by net for the tracks below (low) and above (high).
set rows {}

proc unit {type w l d g s} { return [list $type $w $l $d $g $s] }

proc plain_row {units} {
    global rows
    lappend rows $units
}

proc array_rows {type w l gate source counts rows_in_array per_row} {
    foreach names [centroid $counts $rows_in_array $per_row] {
        set units [list [unit $type $w $l dummy $gate $source]]
        foreach name $names {
            if {$name eq "dummy"} {
                lappend units [unit $type $w $l dummy $gate $source]
            } else {
                lappend units [unit $type $w $l $name $gate $source]
            }
        }
        lappend units [unit $type $w $l dummy $gate $source]
        plain_row $units
    }
}

proc unit_places {units} {
    global ring_width ring_gap unit_gap
    set x [expr {$ring_width + $ring_gap + 0.3}]
    set places {}
    foreach unit $units {
        set width [expr {[lindex $unit 2] + 0.68}]
        lappend places [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $unit_gap}]
    }
    return [list $places [expr {$x - $unit_gap + 0.3 + $ring_gap + $ring_width}]]
}

proc row_stubs {units} {
    global ring_width
    set bulk [expr {[lindex $units 0 0] eq "n" ? "vss" : "vdd"}]
    set low [dict create $bulk [list [expr {$ring_width / 2.0}]]]
    set high [dict create]
    foreach unit $units xc [lindex [unit_places $units] 0] {
        lassign $unit t w l d g s
        if {$d eq "dummy"} continue
        dict lappend low $d [expr {$xc - $l / 2.0 - 0.19}]
        dict lappend low $s [expr {$xc + $l / 2.0 + 0.19}]
        dict lappend high $g $xc
    }
    return [list $low $high]
}

# Packs tracks into levels, left edge first. Returns net -> level.
proc pack_tracks {extents} {
    set levels {}
    set result [dict create]
    foreach item [lsort -real -index 1 $extents] {
        lassign $item net x1 x2
        set chosen -1
        for {set i 0} {$i < [llength $levels]} {incr i} {
            if {[lindex $levels $i] + 0.6 < $x1} { set chosen $i; break }
        }
        if {$chosen < 0} {
            set chosen [llength $levels]
            lappend levels $x2
        } else {
            lset levels $chosen $x2
        }
        dict set result $net $chosen
    }
    return [list $result [llength $levels]]
}

proc draw_row {units y0 columns} {
    global track_pitch track_width ring_width ring_gap column_ys
    set type [lindex $units 0 0]
    set bulk [expr {$type eq "n" ? "vss" : "vdd"}]
    lassign [unit_places $units] places x_right
    set x_left 0.0

    # track extents and levels
    set level_of [dict create]
    set count [dict create]
    foreach side {low high} stubs [row_stubs $units] {
        set extents {}
        dict for {net xs} $stubs {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
            if {[dict exists $columns $net]} {
                set xc [dict get $columns $net]
                set x1 [expr {min($x1, $xc - 0.3)}]
                set x2 [expr {max($x2, $xc + 0.3)}]
            }
            lappend extents [list $net $x1 $x2]
        }
        lassign [pack_tracks $extents] levels n
        dict set level_of $side $levels
        dict set count $side $n
        dict set extent_of $side $extents
    }

    # vertical plan
    set ring_bottom [expr {$y0 + 0.4 + ([dict get $count low] - 1) * $track_pitch + 0.6}]
    set wmax 0
    foreach unit $units { set wmax [expr {max($wmax, [lindex $unit 1])}] }
    set device_y [expr {$ring_bottom + $ring_width + $ring_gap + $wmax / 2.0 + 0.45}]
    set ring_top [expr {$device_y + $wmax / 2.0 + 0.3 + $ring_gap}]
    set high_base [expr {$ring_top + $ring_width + 0.55}]
    set row_top [expr {$high_base + ([dict get $count high] - 1) * $track_pitch + 0.4}]
    set track_y [dict create]
    foreach side {low high} base [list [expr {$y0 + 0.4}] $high_base] {
        dict for {net level} [dict get $level_of $side] {
            dict set track_y $side $net [expr {$base + $level * $track_pitch}]
        }
    }

    # units
    foreach unit $units xc $places {
        lassign $unit t w l d g s
        getcell [devcell $t $w $l] child 0 0 parent [grid $xc] [grid $device_y]
        set xd [expr {$xc - $l / 2.0 - 0.19}]
        set xs [expr {$xc + $l / 2.0 + 0.19}]
        set ysd [expr {$device_y - 0.095}]
        set yg [expr {$device_y + $w / 2.0 + 0.125 + [gate_lift $l]}]
        if {$w < 0.5} {
            # the contact pads of a narrow device are under Metal1's minimum area
            foreach xt [list $xd $xs] {
                rect metal1 [expr {$xt - 0.15}] [expr {$ysd - 0.35}] [expr {$xt + 0.15}] [expr {$ysd + 0.1}]
            }
        }
        if {$d eq "dummy"} {
            # source, drain and gate on the ring
            foreach xt [list $xd $xs] {
                rect metal2 [expr {$xt - 0.1}] [expr {$ring_bottom + 0.15}] [expr {$xt + 0.1}] $ysd
                via via1 $xt [expr {$ring_bottom + $ring_width / 2.0}]
            }
            rect metal2 [expr {$xc - 0.1}] $yg [expr {$xc + 0.1}] [expr {$ring_top + 0.45}]
            via via1 $xc [expr {$ring_top + $ring_width / 2.0}]
        } else {
            foreach {xt net} [list $xd $d $xs $s] {
                set yt [dict get $track_y low $net]
                rect metal2 [expr {$xt - 0.1}] [expr {$yt - 0.15}] [expr {$xt + 0.1}] $ysd
                via via2 $xt $yt
            }
            set yt [dict get $track_y high $g]
            rect metal2 [expr {$xc - 0.1}] $yg [expr {$xc + 0.1}] [expr {$yt + 0.15}]
            via via2 $xc $yt
        }
    }

    # tap ring, tied to the bulk track at its lower left corner
    set diff [expr {$type eq "n" ? "psd" : "nsd"}]
    set cont [expr {$type eq "n" ? "psc" : "nsc"}]
    set inner [expr {($ring_width - 0.2) / 2.0}]
    foreach {x1 y1 x2 y2} [list \
        $x_left $ring_bottom $x_right [expr {$ring_bottom + $ring_width}] \
        $x_left $ring_top $x_right [expr {$ring_top + $ring_width}] \
        $x_left $ring_bottom [expr {$x_left + $ring_width}] [expr {$ring_top + $ring_width}] \
        [expr {$x_right - $ring_width}] $ring_bottom $x_right [expr {$ring_top + $ring_width}]] {
        rect $diff $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
        rect $cont [expr {$x1 + $inner}] [expr {$y1 + $inner}] [expr {$x2 - $inner}] [expr {$y2 - $inner}]
    }
    if {$type eq "p"} {
        rect nwell [expr {$x_left - 0.4}] [expr {$ring_bottom - 0.4}] \
            [expr {$x_right + 0.4}] [expr {$ring_top + $ring_width + 0.4}]
    }
    set xt [expr {$x_left + $ring_width / 2.0}]
    set yt [dict get $track_y low $bulk]
    via via1 $xt [expr {$ring_bottom + $ring_width / 2.0}]
    rect metal2 [expr {$xt - 0.1}] [expr {$yt - 0.15}] [expr {$xt + 0.1}] [expr {$ring_bottom + 0.45}]
    via via2 $xt $yt

    # tracks, with their column vias
    foreach side {low high} {
        foreach item [dict get $extent_of $side] {
            lassign $item net x1 x2
            set y [dict get $track_y $side $net]
            rect metal3 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
            if {[dict exists $columns $net]} {
                via via3 [dict get $columns $net] $y
                dict lappend column_ys $net $y
            }
        }
    }
    return [expr {$row_top + 0.4}]
}

# REPLICA CAPACITOR
# Four 18 um units in a square below the rows; the top plate is vrep.
set cap_pitch 22.0
set cap_plate 9.6
load ucap
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w 18 l 18 m 1]]
load cpdac
units microns
set cap_units {}
foreach {i j} {0 0 1 0 0 1 1 1} {
    set xc [expr {20.0 + $i * $cap_pitch}]
    set yc [expr {12.0 + $j * $cap_pitch}]
    getcell ucap child 0 0 parent [grid $xc] [grid $yc]
    lappend cap_units [list $xc $yc]
}
set rows_y0 [expr {12.0 + $cap_pitch + $cap_plate + 3.0}]

# REPLICA AMPLIFIER
plain_row [list \
    [unit n 4 2 dummy ib_amp vss] [unit n 4 2 atn ib_amp vss] [unit n 4 2 apb ib_amp vss] \
    [unit n 4 2 ib_amp ib_amp vss] [unit n 4 2 apb ib_amp vss] [unit n 4 2 atn ib_amp vss] \
    [unit n 4 2 dummy ib_amp vss]]
plain_row [list \
    [unit n 4 0.5 dummy vss vss] [unit n 4 0.5 ana vcp atn] [unit n 4 0.5 vrep vrep atn] \
    [unit n 4 0.5 vrep vrep atn] [unit n 4 0.5 ana vcp atn] [unit n 4 0.5 dummy vss vss] \
    [unit n 2 1 apa apa vss] [unit n 2 1 vrep apa vss]]
plain_row [list \
    [unit p 4 2 dummy apb vdd] [unit p 4 2 atp apb vdd] [unit p 4 2 apb apb vdd] \
    [unit p 4 2 apb apb vdd] [unit p 4 2 atp apb vdd] [unit p 4 2 dummy apb vdd] \
    [unit p 4 1 ana ana vdd] [unit p 4 1 vrep ana vdd]]
plain_row [list \
    [unit p 4 0.5 dummy vdd vdd] \
    [unit p 4 0.5 apa vcp atp] [unit p 4 0.5 vrep vrep atp] [unit p 4 0.5 apa vcp atp] [unit p 4 0.5 vrep vrep atp] \
    [unit p 4 0.5 vrep vrep atp] [unit p 4 0.5 apa vcp atp] [unit p 4 0.5 vrep vrep atp] [unit p 4 0.5 apa vcp atp] \
    [unit p 4 0.5 dummy vdd vdd]]

# PUMP AND DAC SWITCHES
# Each DAC cell's inverters stand beside its switches, in the same columns of
# the PMOS and NMOS rows, to keep the inverter outputs short.
set units {}
for {set k 0} {$k < 6} {incr k} {
    lappend units [unit n 0.5 0.13 cu$k trim_up$k nsnk] [unit n 0.5 0.13 psrc trim_dn$k cd$k]
}
plain_row $units
set units [list [unit n 2 0.13 nsnk mdac4 n3b] [unit n 2 0.13 p4b mdac4 psrc] [unit n 0.3 0.13 mdac4b mdac4 vss]]
for {set k 0} {$k < 6} {incr k} {
    lappend units [unit n 0.5 0.13 leg$k icp$k nbias]
}
plain_row $units
array_rows p 1 2 psrc vdd {psrc 16 p4b 16 tr0 8 tr1 8 tr2 8 tr3 8 tr4 4 tr5 2 tr6 1} 3 24
set units [list [unit p 0.6 0.13 mdac4b mdac4 vdd] [unit p 4 0.13 p4b mdac4b psrc] \
    [unit p 4 0.13 vcp upb tup] [unit p 4 0.13 vrep up tup]]
for {set k 0} {$k < 7} {incr k} {
    lappend units [unit p 0.6 0.13 srcb$k src$k vdd] [unit p 2 0.13 vcp srcb$k tr$k] \
        [unit p 2 0.13 vrep src$k tr$k] [unit p 0.6 0.13 snkb$k snk$k vdd]
}
plain_row $units
set units [list [unit n 2 0.13 vcp dn tdn] [unit n 2 0.13 vrep dnb tdn]]
for {set k 0} {$k < 7} {incr k} {
    lappend units [unit n 0.3 0.13 srcb$k src$k vss] [unit n 1 0.13 vcp snk$k tk$k] \
        [unit n 1 0.13 vrep snkb$k tk$k] [unit n 0.3 0.13 snkb$k snk$k vss]
}
plain_row $units

# MIRROR ARRAYS
# The long trim legs sit in rows of their own between dummies.
array_rows n 1 4 nsnk vss {nsnk 16 n3b 16 tk0 8 tk1 8 tk2 8 tk3 8 tk4 4 tk5 2 tk6 1} 4 18
plain_row [list [unit p 1 2 dummy pbias vdd] [unit p 1 4 cu2 pbias vdd] [unit p 1 8 cu1 pbias vdd] \
    [unit p 1 16 cu0 pbias vdd] [unit p 1 2 dummy pbias vdd]]
array_rows p 1 2 pbias vdd {pbias 16 tup 61 nsnk 11 cu5 4 cu4 2 cu3 1} 4 24
array_rows n 1 4 nbias vss {nbias 16 tdn 64 pbias 16 psrc 12 cd5 4 cd4 2 cd3 1} 6 20
plain_row [list [unit n 1 4 dummy nbias vss] [unit n 1 8 cd2 nbias vss] [unit n 1 16 cd1 nbias vss] \
    [unit n 1 32 cd0 nbias vss] [unit n 1 4 dummy nbias vss]]
array_rows p 1 2 iref_cp vdd {iref_cp 34 leg0 1 leg1 2 leg2 4 leg3 8 leg4 16 leg5 32} 4 25

# COLUMNS
# A column for every port and for every net with more than one track, placed
# nearest the middle of its stubs. Columns share an x where their rows are
# apart. vss and vrep reach down to the capacitor, counted as row -1.
set ports {vcp vrep icp0 icp1 icp2 icp3 icp4 icp5 trim_up0 trim_up1 trim_up2 trim_up3 trim_up4
    trim_up5 trim_dn0 trim_dn1 trim_dn2 trim_dn3 trim_dn4 trim_dn5 mdac4 up upb dn dnb src0 src1
    src2 src3 src4 src5 src6 snk0 snk1 snk2 snk3 snk4 snk5 snk6 iref_cp ib_amp vdd vss}
set reach [dict create]
set index 0
foreach units $rows {
    foreach side [row_stubs $units] {
        dict for {net xs} $side {
            dict lappend reach $net [list $index {*}$xs]
        }
    }
    incr index
}
set spans {}
dict for {net tracks} $reach {
    if {[lsearch -exact $ports $net] < 0 && [llength $tracks] < 2} continue
    set first 1e9
    set last -1
    set xs {}
    foreach track $tracks {
        set first [expr {min($first, [lindex $track 0])}]
        set last [expr {max($last, [lindex $track 0])}]
        lappend xs {*}[lrange $track 1 end]
    }
    if {$net in {vss vrep}} { set first -1 }
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    lappend spans [list $net [expr {$last - $first}] $first $last $middle]
}

set columns [dict create]
set taken [dict create]
foreach span [lsort -integer -decreasing -index 1 $spans] {
    lassign $span net length first last middle
    set want [expr {max(0, round(($middle - 1.0) / $column_pitch))}]
    for {set step 0} {$step < 1000} {incr step} {
        set slot [expr {$want + (($step % 2) ? -($step + 1) / 2 : $step / 2)}]
        if {$slot < 0} continue
        set free 1
        if {[dict exists $taken $slot]} {
            foreach used [dict get $taken $slot] {
                lassign $used a b
                if {$first <= $b && $last >= $a} { set free 0; break }
            }
        }
        if {$free} break
    }
    dict lappend taken $slot [list $first $last]
    dict set columns $net [expr {1.0 + $slot * $column_pitch}]
}

# ROWS
set column_ys [dict create]
set row_y $rows_y0
foreach units $rows {
    set row_y [expr {[draw_row $units $row_y $columns] + $row_gap}]
}

set cap_vrep_y -1.5
dict for {net xc} $columns {
    set ys [dict get $column_ys $net]
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net eq "vss"} { set bottom 4.7 }
    if {$net eq "vrep"} { set bottom [expr {$cap_vrep_y - 0.3}] }
    rect metal4 [expr {$xc - $column_width / 2.0}] $bottom [expr {$xc + $column_width / 2.0}] $top
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        box values [grid [expr {$xc - 0.15}]] [grid [expr {$top - 0.45}]] \
            [grid [expr {$xc + 0.15}]] [grid [expr {$top - 0.15}]]
        label $net c metal4
        port make [expr {$index + 1}]
    }
}

# CAPACITOR WIRING
# Bottom plates (Metal5) are joined and taken to the vss column. Top plates
# are joined by TopMetal1 and dropped to the vrep column below the capacitor.
set xv [dict get $columns vss]
set xr [dict get $columns vrep]
set x_low [expr {20.0 - $cap_plate}]
set x_high [expr {20.0 + $cap_pitch + $cap_plate}]
set y_low [expr {12.0 - $cap_plate}]
set y_high [expr {12.0 + $cap_pitch + $cap_plate}]
rect metal5 $x_low $y_low $x_high $y_high
rect metal5 [expr {min($xv - 0.5, $x_low)}] 4.0 [expr {max($xv + 0.5, $x_high)}] 6.0
via via4 $xv 5.0
rect metal5 [expr {$xr - 1.0}] [expr {$cap_vrep_y - 1.0}] [expr {$xr + 1.0}] [expr {$cap_vrep_y + 1.0}]
via via4 $xr $cap_vrep_y
rect via5 [expr {$xr - 0.45}] [expr {$cap_vrep_y - 0.45}] [expr {$xr + 0.45}] [expr {$cap_vrep_y + 0.45}]
set bar 1.5
rect metal6 [expr {20.0 - $bar}] [expr {$cap_vrep_y - $bar}] [expr {20.0 + $bar}] 12.0
rect metal6 [expr {min($xr, 20.0) - $bar}] [expr {$cap_vrep_y - $bar}] [expr {max($xr, 20.0) + $bar}] [expr {$cap_vrep_y + $bar}]
rect metal6 20.0 [expr {12.0 - $bar}] [expr {20.0 + $cap_pitch}] [expr {12.0 + $bar}]
rect metal6 20.0 [expr {12.0 + $cap_pitch - $bar}] [expr {20.0 + $cap_pitch}] [expr {12.0 + $cap_pitch + $bar}]
rect metal6 [expr {20.0 - $bar}] 12.0 [expr {20.0 + $bar}] [expr {12.0 + $cap_pitch}]

select top cell
gds write $out
quit -noprompt
