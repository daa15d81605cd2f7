# run from build/layout by make layout, under the kit's magicrc
snap internal
set out dac_array

# drawing helpers, lengths in um on the 5 nm grid
proc um {value} {return [format %.3f $value]um}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a via with its metal pads; each pad runs along x (h) or along y (v), capitals for a lone pad of
# the minimum area
proc via {level x y {lower h} {upper h}} {
    set metals {m1 m2 m3 m4}
    foreach metal [lrange $metals [expr {$level - 1}] $level] dir [list $lower $upper] {
        set across [expr {$metal eq "m1" ? 0.11 : 0.1}]
        set along [expr {$dir in {H V} ? 0.36 : 0.15}]
        if {$dir in {h H}} {
            rect $metal [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
        } else {
            rect $metal [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
        }
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# device cells from the kit's generator
# Each cell is drawn once and placed by reference. Its contacts are read back from the saved cell, so
# the wiring follows the generator: d is the left contact, s the right one, g the poly contact on top.
proc device {name w l polycov} {
    load $name
    box 0 0 0 0
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [list w $w l $l polycov $polycov topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    save $name
    set file [open $name.mag]
    set text [read $file]
    close $file
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set layer ""
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2] && $layer in {ndiffc polycont}} {
            set box [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
            if {$layer eq "polycont"} {
                dict set pins g $box
            } elseif {[lindex $box 0] < 0} {
                dict set pins d $box
            } else {
                dict set pins s $box
            }
        }
    }
    return $pins
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# units turned by 90 degrees, drain up, gate contact on the right
proc turned {box} {
    lassign $box x1 y1 x2 y2
    return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
}

set unit_pins [device unit 0.5 10 100]
foreach pin {d s g} {set unit_$pin [turned [dict get $unit_pins $pin]]}
foreach {name w l polycov} {switch_wide 0.5 0.13 100 switch_mid 0.3 0.13 100 switch_narrow 0.15 0.13 100 \
                            cascode 2 0.5 100 boost_diode 5.3 2.5 50 boost_switch 4 0.13 100 pull_down 1 0.13 100} {
    set pins($name) [device $name $w $l $polycov]
}

load $out

# unit array floorplan
# 10 rows of 32 units inside a ring of dummies; row r pairs with row 9 - r. Group j of a row takes
# columns j, 8 + j, 23 - j and 31 - j, so each group of 8 units in a pair of rows is centred on the array.
set unit_pitch 1.3
set row_pitch 12.0
set columns 32
set rows 10
set track_base -4.2
set track_pitch 0.6

proc array_x {column} {global unit_pitch; expr {($column + 1) * $unit_pitch}}
proc array_y {row} {global row_pitch; expr {($row + 1) * $row_pitch}}

set groups {
    {replica 0 1 2 3 4 5 6}
    {replica 7 8 9 10 11 12 13}
    {replica 14 15 16 17 18 19 20}
    {replica 21 22 23 24 25 26 27}
    {replica replica 28 29 30 spare binary binary}
}
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set cell($row,$column) {vss vss vss}
    }
}
foreach pair {0 1 2 3 4} members $groups {
    foreach member $members group {0 1 2 3 4 5 6 7} {
        foreach row [list $pair [expr {$rows - 1 - $pair}]] {
            foreach column [list $group [expr {8 + $group}] [expr {23 - $group}] [expr {31 - $group}]] {
                switch $member {
                    replica {set cell($row,$column) {vgate vgate vss}}
                    spare - binary {}
                    default {set cell($row,$column) [list gate_$member drain_$member vss]}
                }
            }
        }
    }
}

# binary units and the rounding cell in the two middle rows
foreach {row column gate drain source} {
    4 7 gate_b2 drain_b2 vss   4 24 gate_b2 drain_b2 vss   5 7 gate_b2 drain_b2 vss   5 24 gate_b2 drain_b2 vss
    4 15 gate_b1 drain_b1 vss  5 16 gate_b1 drain_b1 vss
    4 16 gate_b0 drain_b0 vss
    5 14 gate_r round_mid vss  5 15 gate_r drain_r round_mid
} {
    set cell($row,$column) [list $gate $drain $source]
}

# tracks over each row, one a net
# round_mid takes the lowest track, so that the source strip of the upper rounding unit ends below the
# drain strip over it.
for {set row 0} {$row < $rows} {incr row} {
    set index 0
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $cell($row,$column) 2] eq "round_mid"} {
            set track($row,round_mid) [expr {[array_y $row] + $track_base}]
            set index 1
        }
    }
    for {set column 0} {$column < $columns} {incr column} {
        foreach net $cell($row,$column) {
            if {$net ne "vss" && ![info exists track($row,$net)]} {
                set track($row,$net) [expr {[array_y $row] + $track_base + $index * $track_pitch}]
                incr index
            }
        }
    }
}

# one unit: kit device, strips to its tracks, source to the rail
proc unit {row column} {
    global cell track via_x unit_d unit_s unit_g
    set x [array_x $column]
    set y [array_y $row]
    lassign $cell($row,$column) gate drain source
    getcell unit 90 child 0 0 parent $x $y
    lassign [centre $unit_d] drain_x
    lassign [centre $unit_g] gate_x
    set drain_x [expr {$x + $drain_x}]
    set gate_x [expr {$x + $gate_x}]
    set rail_top [expr {$y - 5.85}]
    set drain_top [expr {$y + [lindex $unit_d 3]}]
    set source_top [expr {$y + [lindex $unit_s 3]}]

    if {$drain eq "vss"} {
        rect m1 [expr {$drain_x - 0.13}] $rail_top [expr {$drain_x + 0.13}] $drain_top
    } else {
        set via_y $track($row,$drain)
        rect m1 [expr {$drain_x - 0.13}] [expr {$via_y - 0.15}] [expr {$drain_x + 0.13}] $drain_top
        via 1 $drain_x $via_y v h
        lappend via_x($row,$drain) $drain_x
    }
    if {$gate eq "vss"} {
        rect m1 [expr {$x + [lindex $unit_g 0]}] $rail_top [expr {$x + [lindex $unit_g 2]}] [expr {$y + [lindex $unit_g 1]}]
    } else {
        via 1 $gate_x $track($row,$gate) v h
        lappend via_x($row,$gate) $gate_x
    }
    if {$source eq "vss"} {
        if {$drain ne "vss"} {
            rect m1 [expr {$drain_x - 0.13}] $rail_top [expr {$drain_x + 0.13}] $source_top
        }
    } else {
        set via_y $track($row,$source)
        rect m1 [expr {$drain_x - 0.13}] [expr {$y + [lindex $unit_s 1]}] [expr {$drain_x + 0.13}] [expr {$via_y + 0.15}]
        via 1 $drain_x $via_y v h
        lappend via_x($row,$source) $drain_x
    }
}

for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        unit $row $column
    }
}

# source rails, one under each row, each on a substrate tap
for {set row -1} {$row <= $rows} {incr row} {
    set y [array_y $row]
    set right [expr {[array_x $columns] + 0.7}]
    rect psd -1.6 [expr {$y - 6.2}] $right [expr {$y - 5.8}]
    rect psc -1.5 [expr {$y - 6.08}] [expr {$right - 0.1}] [expr {$y - 5.92}]
    rect m1 -1.75 [expr {$y - 6.15}] $right [expr {$y - 5.85}]
}

# switch column beside the array
# Devices run left to right as Md Ma Mgd Mg2 Mg1 Mgc Mgg of dac_switch, each with its left contact
# on the first net named. The supply, sum, dump and gate-line contacts rise on stacked vias to vertical
# metal3 rails over the column, the two unit nets leave on the left, the four controls on the right.
set switch_x [expr {[array_x $columns] + 2.1}]
set switch_y0 -4.5
set switch_pitch 4.1
set rail_x [dict create dump 0.345 sum 2.055 vss 2.715 vgate 6.27 vdd 8.085]
set control_y [dict create steer 0.85 steer_b 1.27 gate_on 1.69 gate_off 2.11]
set exit_y [dict create unit_gate -0.85 unit_drain -1.27]

proc switch_group {x y unit_gate unit_drain controls} {
    global pins rail_x control_y exit_y lines
    set devices {
        switch_wide   steer_b  dump       unit_drain
        switch_wide   steer    unit_drain sum
        switch_narrow gate_off vss        unit_gate
        switch_mid    gate_on  unit_gate  line_mid
        switch_mid    gate_on  line_mid   vgate
        switch_narrow gate_off vgate      vgate
        switch_narrow gate_off line_mid   vdd
    }
    set left_most [dict create]
    set index 0
    foreach {cell gate left right} $devices {
        set centre_x [expr {$x + 0.6 + 1.2 * $index}]
        getcell $cell child 0 0 parent $centre_x $y
        set device_pins $pins($cell)
        foreach side {d s} net [list $left $right] {
            lassign [centre [dict get $device_pins $side]] contact_x contact_y
            set contact($index,$side) [list [expr {$centre_x + $contact_x}] [expr {$y + $contact_y}] \
                [expr {$y + [lindex [dict get $device_pins $side] 1]}]]
        }

        # gate up to its control track
        set gate_box [dict get $device_pins g]
        set track_y [expr {$y + [dict get $control_y $gate]}]
        rect m1 [expr {$centre_x - 0.13}] [expr {$y + [lindex $gate_box 1]}] [expr {$centre_x + 0.13}] [expr {$track_y + 0.15}]
        via 1 $centre_x $track_y v h
        if {![dict exists $left_most $gate]} {dict set left_most $gate $centre_x}
        incr index
    }

    # controls out to the right edge
    dict for {control gate_x} $left_most {
        set track_y [expr {$y + [dict get $control_y $control]}]
        rect m2 [expr {$gate_x - 0.15}] [expr {$track_y - 0.1}] [expr {$x + 9.2}] [expr {$track_y + 0.1}]
        pin [dict get $controls $control] m2 [expr {$x + 8.9}] [expr {$track_y - 0.1}] [expr {$x + 9.2}] [expr {$track_y + 0.1}]
    }

    # bridges between neighbours on one net
    foreach {left right} {0 1 2 3 3 4 4 5} {
        lassign $contact($left,s) x1 - bottom1
        lassign $contact($right,d) x2 - bottom2
        set bottom [expr {min($bottom1, $bottom2)}]
        rect m1 $x1 $bottom $x2 [expr {$bottom + 0.18}]
    }

    # unit drain and unit gate down to their exits, line_mid across to Mgg
    set ug_y [expr {$y + [dict get $exit_y unit_gate]}]
    set ud_y [expr {$y + [dict get $exit_y unit_drain]}]
    foreach {left net track_y} [list 0 unit_drain $ud_y 2 unit_gate $ug_y 3 line_mid $ug_y] {
        set stub_x [expr {([lindex $contact($left,s) 0] + [lindex $contact([expr {$left + 1}],d) 0]) / 2.0}]
        rect m1 [expr {$stub_x - 0.13}] [expr {$track_y - 0.15}] [expr {$stub_x + 0.13}] [lindex $contact($left,s) 1]
        via 1 $stub_x $track_y v h
        set stub($net) $stub_x
    }
    lassign $contact(6,d) mid_x mid_y
    rect m1 [expr {$mid_x - 0.13}] [expr {$ug_y - 0.15}] [expr {$mid_x + 0.13}] $mid_y
    via 1 $mid_x $ug_y v h
    rect m2 [expr {$stub(line_mid) - 0.15}] [expr {$ug_y - 0.1}] [expr {$mid_x + 0.15}] [expr {$ug_y + 0.1}]
    foreach net {unit_gate unit_drain} track_y [list $ug_y $ud_y] line [list $unit_gate $unit_drain] {
        set exit_x [expr {$x - 0.5}]
        rect m2 [expr {$exit_x - 0.15}] [expr {$track_y - 0.1}] [expr {$stub($net) + 0.15}] [expr {$track_y + 0.1}]
        via 2 $exit_x $track_y h H
        via 3 $exit_x $track_y H h
        lappend lines($line) [list $track_y $exit_x]
    }

    # gate line plate over Mgc, whose drain and source are both on the line
    lassign $contact(4,s) plate_left
    lassign $contact(5,s) plate_right
    rect m1 [expr {$plate_left - 0.13}] [expr {$y - 0.45}] [expr {$plate_right + 0.13}] [expr {$y - 0.035}]

    # stacks up to the rails
    # the narrow devices' contacts get a longer metal1 pad, reaching down and away from their gates
    foreach {net stack_x stack_y pad} [list \
            dump [lindex $contact(0,d) 0] [lindex $contact(0,d) 1] V \
            sum [lindex $contact(1,s) 0] [lindex $contact(1,s) 1] V \
            vss [lindex $contact(2,d) 0] [expr {$y - 0.185}] v \
            vgate [expr {$x + [dict get $rail_x vgate]}] [expr {$y - 0.3}] H \
            vdd [lindex $contact(6,s) 0] [expr {$y - 0.185}] V] {
        if {$net in {vss vdd}} {
            rect m1 [expr {$stack_x - 0.11}] [expr {$y - 0.455}] [expr {$stack_x + 0.11}] [expr {$y - 0.035}]
        }
        via 1 $stack_x $stack_y v $pad
        via 2 $stack_x $stack_y $pad v
    }
    set vss_x [lindex $contact(2,d) 0]
    rect m2 [expr {$vss_x - 0.1}] [expr {$y - 0.335}] [expr {$vss_x + 0.1}] [expr {$y + 0.385}]
}

set switches {}
for {set segment 0} {$segment < 31} {incr segment} {
    lappend switches gate_$segment drain_$segment \
        [dict create steer seg_$segment steer_b seg_b_$segment gate_on gseg_$segment gate_off gseg_b_$segment]
}
foreach bit {0 1 2} {
    lappend switches gate_b$bit drain_b$bit \
        [dict create steer bin_$bit steer_b bin_b_$bit gate_on gbin_$bit gate_off gbin_b_$bit]
}
lappend switches gate_r drain_r [dict create steer rnd steer_b rnd_b gate_on grnd gate_off grnd_b]
set index 0
foreach {unit_gate unit_drain controls} $switches {
    switch_group $switch_x [expr {$switch_y0 + $index * $switch_pitch}] $unit_gate $unit_drain $controls
    incr index
}
set switch_top [expr {$switch_y0 + ($index - 1) * $switch_pitch + 2.3}]
set switch_bottom [expr {$switch_y0 - 1.45}]

# metal3 lines over the array join the two rows of each group and its switch
# Switches reach their lines on metal4; the gate line's own link to its rail is one more metal4 stub.
set line_nets {}
foreach {unit_gate unit_drain controls} $switches {lappend line_nets $unit_gate $unit_drain}
lappend line_nets vgate
set link_y [expr {$switch_y0 + 17 * $switch_pitch + 1.0}]
lappend lines(vgate) [list $link_y [expr {$switch_x + [dict get $rail_x vgate]}]]
via 3 [expr {$switch_x + [dict get $rail_x vgate]}] $link_y v h
set index 0
foreach net $line_nets {
    set line_x($net) [expr {0.6 + $index * 0.42}]
    incr index
}

# row tracks out to their lines
foreach key [array names via_x] {
    lassign [split $key ,] row net
    set xs $via_x($key)
    if {[info exists line_x($net)]} {
        lappend xs $line_x($net)
        via 2 $line_x($net) $track($key) h v
        lappend lines($net) [list $track($key)]
    }
    set y $track($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.1}]
}

proc draw_lines {} {
    global line_nets line_x lines
    foreach net $line_nets {
        set x $line_x($net)
        set ys {}
        foreach point $lines($net) {
            lassign $point y exit_x
            lappend ys $y
            if {$exit_x ne ""} {
                rect m4 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$exit_x + 0.15}] [expr {$y + 0.1}]
                via 3 $x $y v h
            }
        }
        rect m3 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}
# boost diode: two rows of 12 under the array
# Tracks cross each row over the devices: boost_drain on the drains, vss on the sources, and the
# gate line above the poly contacts.
set diode_rows {-17.2 -10.2}
set boost_line_x 43.5
proc boost_row {y last_x} {
    global pins lines line_x boost_line_x
    set device_pins $pins(boost_diode)
    lassign [centre [dict get $device_pins d]] drain_dx
    lassign [centre [dict get $device_pins s]] source_dx
    set gate_top [expr {$y + [lindex [dict get $device_pins g] 3]}]
    set gate_track [expr {$y + 3.4}]
    for {set index 0} {$index < 12} {incr index} {
        set x [expr {1.6 + 3.6 * $index}]
        getcell boost_diode child 0 0 parent $x $y
        via 1 [expr {$x + $drain_dx}] [expr {$y + 1.0}] v h
        via 1 [expr {$x + $source_dx}] [expr {$y - 1.0}] v h
        rect m1 [expr {$x - 0.13}] [expr {$gate_top - 0.1}] [expr {$x + 0.13}] [expr {$gate_track + 0.15}]
        via 1 $x $gate_track v h
    }
    rect m2 [expr {1.6 + $drain_dx - 0.15}] [expr {$y + 0.9}] [expr {$last_x + 0.15}] [expr {$y + 1.1}]
    rect m2 -1.85 [expr {$y - 1.1}] [expr {$x + $source_dx + 0.15}] [expr {$y - 0.9}]
    via 1 -1.85 [expr {$y - 1.0}] v h
    rect m2 1.45 [expr {$gate_track - 0.1}] [expr {$x + 0.15}] [expr {$gate_track + 0.1}]
    lappend lines(vgate) [list $gate_track]
    via 2 $line_x(vgate) $gate_track h v
    via 2 $boost_line_x [expr {$y + 1.0}] h v
}
set boost_switch_x [expr {$switch_x + [dict get $rail_x vgate] - 0.255}]
boost_row [lindex $diode_rows 0] $boost_line_x
boost_row [lindex $diode_rows 1] [expr {$boost_switch_x - 0.255}]
rect m3 [expr {$boost_line_x - 0.1}] [expr {[lindex $diode_rows 0] + 0.85}] [expr {$boost_line_x + 0.1}] [expr {[lindex $diode_rows 1] + 1.15}]

draw_lines

# output cascodes, boost switch and pull-down under the switch column
# B and A share their source contact under the sum rail. The dump cascode, the boost switch and the
# pull-down each stand with one contact under the rail of their net.
set upper_y -9.0
set lower_y -14.0
proc cascode {name cell x y gate} {
    global pins
    getcell $cell child 0 0 parent $x $y
    set gate_box [dict get $pins($cell) g]
    rect m1 [expr {$x - 0.13}] [expr {$y + [lindex $gate_box 1]}] [expr {$x + 0.13}] [expr {$y + [lindex $gate_box 3] + 0.3}]
    pin $gate m1 [expr {$x - 0.13}] [expr {$y + [lindex $gate_box 1]}] [expr {$x + 0.13}] [expr {$y + [lindex $gate_box 3] + 0.3}]
}
set sum_x [expr {$switch_x + [dict get $rail_x sum]}]
set dump_x [expr {$switch_x + [dict get $rail_x dump]}]
set vss_x [expr {$switch_x + [dict get $rail_x vss]}]
set vgate_x [expr {$switch_x + [dict get $rail_x vgate]}]
set vdd_x [expr {$switch_x + [dict get $rail_x vdd]}]
cascode b cascode [expr {$sum_x - 0.44}] $upper_y gate_b
cascode a cascode [expr {$sum_x + 0.44}] $upper_y gate_a
cascode d cascode [expr {$dump_x + 0.44}] $lower_y gate_d
cascode boost boost_switch $boost_switch_x $upper_y boost
cascode pull pull_down $boost_switch_x $lower_y pwr_b
pin ramp_dac m1 [expr {$sum_x - 0.88 - 0.13}] [expr {$upper_y - 0.9}] [expr {$sum_x - 0.88 + 0.13}] [expr {$upper_y + 0.7}]
pin iout m1 [expr {$sum_x + 0.88 - 0.13}] [expr {$upper_y - 0.9}] [expr {$sum_x + 0.88 + 0.13}] [expr {$upper_y + 0.7}]

# their links to the rails
via 1 [expr {$boost_switch_x - 0.255}] [expr {$upper_y - 0.2}] v h
foreach {x y} [list $sum_x [expr {$upper_y + 0.5}] $vgate_x [expr {$upper_y - 0.2}] $dump_x [expr {$lower_y + 0.3}] \
                   $vgate_x [expr {$lower_y + 0.1}]] {
    via 1 $x $y v V
    via 2 $x $y V v
}
set vdd_y [expr {$lower_y - 0.85}]
via 1 [expr {$dump_x + 0.88}] $vdd_y v h
rect m2 [expr {$dump_x + 0.88 - 0.15}] [expr {$vdd_y - 0.1}] [expr {$vdd_x + 0.15}] [expr {$vdd_y + 0.1}]
via 2 $vdd_x $vdd_y h v
set pull_y [expr {$lower_y - 0.2}]
via 1 [expr {$boost_switch_x - 0.255}] $pull_y v h
rect m2 [expr {$vss_x - 0.15}] [expr {$pull_y - 0.1}] [expr {$boost_switch_x - 0.255 + 0.15}] [expr {$pull_y + 0.1}]
via 2 $vss_x $pull_y h v

# ring of substrate taps
set ring {-2.1 -21.5 55.5 138.5}
lassign $ring left bottom right top
foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + 0.5}] $left [expr {$top - 0.5}] $right $top \
                           $left $bottom [expr {$left + 0.5}] $top [expr {$right - 0.5}] $bottom $right $top] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect psc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}
via 1 $vss_x [expr {$top - 0.25}] h V
via 2 $vss_x [expr {$top - 0.25}] V v
via 1 $vss_x [expr {$bottom + 0.25}] h V
via 2 $vss_x [expr {$bottom + 0.25}] V v

# rails over the switch column
foreach {net low high} [list dump [expr {$lower_y + 0.3}] $switch_top sum [expr {$upper_y + 0.5}] $switch_top \
                            vss [expr {$bottom + 0.25}] [expr {$top - 0.25}] vgate [expr {$lower_y + 0.1}] $switch_top \
                            vdd $vdd_y $switch_top] {
    set x [expr {$switch_x + [dict get $rail_x $net]}]
    rect m3 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    if {$net ne "dump"} {
        pin $net m3 [expr {$x - 0.1}] [expr {$high - 0.5}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    }
}

select top cell
save $out
gds write $out
drc check
drc catchup
set errors [drc listall why]
puts "magic drc: [expr {[llength $errors] / 2}] kinds"
foreach {why boxes} $errors {puts "  $why: [llength $boxes]"}
puts "wrote $out"
quit -noprompt
