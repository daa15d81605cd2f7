# run from build/layout by make layout, under the kit's magicrc
snap internal
set out dac_array

# drawing helpers, lengths in um on the 5 nm grid
proc um {value} {return [format %.3f $value]um}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a via with its metal pads
# Each pad runs along x (h) or along y (v), and a capital gives a lone pad the minimum metal area.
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

proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# device cells from the kit's generator
# Each cell is drawn once and placed by reference. Its contacts are read back from the saved cell, so
# the wiring follows the generator: d is the left contact, s the right one, g the poly contact on top.
# A thick-oxide device (kind hv) is drawn in hv diffusion, from which Magic grows the ThickGateOx
# marker when it writes the GDS.
proc device {name w l polycov {kind lv}} {
    load $name
    box 0 0 0 0
    sg13g2::sg13_${kind}_nmos_draw [dict merge [sg13g2::sg13_${kind}_nmos_defaults] \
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
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2] && $layer in {ndiffc hvndiffc polycont}} {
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

# the unit's poly contact covers 80% of its gate, so it ends 1 um short of the drain contact
set unit_pins [device unit 0.5 10 80]
foreach pin {d s g} {set unit_$pin [turned [dict get $unit_pins $pin]]}
foreach {name w l polycov} {switch_wide 0.5 0.13 100 switch_mid 0.23 0.13 100 switch_narrow 0.15 0.13 100 \
                            cascode 2 0.5 100 boost_diode 5.3 2.5 50 boost_switch 4 0.13 100 pull_down 1 0.13 100} {
    set pins($name) [device $name $w $l $polycov]
}
set pins(switch_thick) [device switch_thick 0.3 0.45 100 hv]

load $out

# floorplan
# The gate network (vgate, the unit gates) and the steered drains never share a routing region: gate
# tracks cross the units and reach their metal3 lines in a channel left of the array, drain tracks run
# in a channel above each row and reach their lines right of the array. A drain moves by the dump to
# sum difference when its cell steers, and each femtofarad from it to the gate network leaves the gate
# line a glitch that outlasts a code of the DNL staircase. Gate tracks and lines alternate with vss
# shields, so that a gate switched off the line at the hand-over pulls on vss, not on the line. Drain
# tracks and lines stand 0.84 um apart: each drain's wiring is charged from the sum node whenever its
# cell steers, and the output loop replaces that charge slowly at the lowest codes.
set unit_pitch 1.6
set row_pitch 17.9
set columns 32
set rows 10
set array_left 33.0
set gate_track_base -3.6
set gate_track_pitch 0.42
set drain_track_base 6.27
set drain_track_pitch 0.84
set gate_channel_x 1.0
set gate_line_pitch 0.42
set drain_channel_x 87.5
set drain_line_pitch 0.84
set boost_line_x 87.0
set switch_x 119.0
set switch_pitch 4.1
set ring {-0.6 -21.5 129.7 203.6}

# switch groups: unit nets and control ports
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

proc array_x {column} {global array_left unit_pitch; expr {$array_left + ($column + 1) * $unit_pitch}}
proc array_y {row} {global row_pitch; expr {($row + 1) * $row_pitch}}
proc drain_net {net} {string match drain_* $net}

# unit array
# 10 rows of 32 units inside a ring of dummies, and row r pairs with row 9 - r. Group j of a row takes
# columns j, 8 + j, 23 - j and 31 - j, so each group of 8 units in a pair of rows is centred on the array.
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

# tracks of each row, one a net, gate-side nets between vss shields
set shield_tracks {0 2 4 6 8 10 12 14 16}
for {set row 0} {$row < $rows} {incr row} {
    set gate_index 1
    set drain_index 0
    for {set column 0} {$column < $columns} {incr column} {
        foreach net $cell($row,$column) {
            if {$net eq "vss" || [info exists track($row,$net)]} continue
            if {[drain_net $net]} {
                set track($row,$net) [expr {[array_y $row] + $drain_track_base + $drain_index * $drain_track_pitch}]
                incr drain_index
            } else {
                set track($row,$net) [expr {[array_y $row] + $gate_track_base + $gate_index * $gate_track_pitch}]
                incr gate_index 2
            }
        }
    }
}

# one unit: kit device, drain up into its channel, gate contact to its track, source to the rail
# Only the replica and the lower rounding unit, whose drains are on the gate side, run a drain strip
# down over their own gate. A vss line of poly under one of metal1 stands between each unit and the
# next, so that neighbouring gates of different cells do not couple.
proc unit {row column} {
    global cell track via_x unit_d unit_s unit_g columns
    set x [array_x $column]
    set y [array_y $row]
    lassign $cell($row,$column) gate drain source
    getcell unit 90 child 0 0 parent $x $y
    set strip_x [expr {$x + [lindex [centre $unit_d] 0]}]
    set gate_x [expr {$x + [lindex [centre $unit_g] 0]}]
    set rail_top [expr {$y - 5.85}]
    set drain_bottom [expr {$y + [lindex $unit_d 1]}]
    set drain_top [expr {$y + [lindex $unit_d 3]}]
    set source_bottom [expr {$y + [lindex $unit_s 1]}]
    set source_top [expr {$y + [lindex $unit_s 3]}]

    # shield to the next unit
    if {$column < $columns} {
        set shield_x [expr {$x + 0.8}]
        rect poly [expr {$shield_x - 0.075}] [expr {$y - 5.7}] [expr {$shield_x + 0.075}] [expr {$y + 5.2}]
        rect poly [expr {$shield_x - 0.15}] [expr {$y - 5.7}] [expr {$shield_x + 0.15}] [expr {$y - 5.4}]
        rect pc [expr {$shield_x - 0.08}] [expr {$y - 5.63}] [expr {$shield_x + 0.08}] [expr {$y - 5.47}]
        rect m1 [expr {$shield_x - 0.13}] $rail_top [expr {$shield_x + 0.13}] [expr {$y - 5.42}]
        rect m1 [expr {$shield_x - 0.08}] [expr {$y - 5.42}] [expr {$shield_x + 0.08}] [expr {$y + 5.2}]
    }

    # drain, gate and source

    if {$drain eq "vss"} {
        rect m1 [expr {$strip_x - 0.13}] $rail_top [expr {$strip_x + 0.13}] $drain_top
    } elseif {[drain_net $drain]} {
        set via_y $track($row,$drain)
        rect m1 [expr {$strip_x - 0.13}] $drain_bottom [expr {$strip_x + 0.13}] [expr {$via_y + 0.15}]
        via 1 $strip_x $via_y v h
        lappend via_x($row,$drain) $strip_x
    } else {
        set via_y $track($row,$drain)
        rect m1 [expr {$strip_x - 0.13}] [expr {$via_y - 0.15}] [expr {$strip_x + 0.13}] $drain_top
        via 1 $strip_x $via_y v h
        lappend via_x($row,$drain) $strip_x
    }
    if {$gate eq "vss"} {
        rect m1 [expr {$x + [lindex $unit_g 0]}] $rail_top [expr {$x + [lindex $unit_g 2]}] [expr {$y + [lindex $unit_g 1]}]
    } else {
        via 1 $gate_x $track($row,$gate) v h
        lappend via_x($row,$gate) $gate_x
    }
    if {$source eq "vss"} {
        if {$drain ne "vss"} {
            rect m1 [expr {$strip_x - 0.13}] $rail_top [expr {$strip_x + 0.13}] $source_top
        }
    } else {
        set via_y $track($row,$source)
        rect m1 [expr {$strip_x - 0.13}] $source_bottom [expr {$strip_x + 0.13}] [expr {$via_y + 0.15}]
        via 1 $strip_x $via_y v h
        lappend via_x($row,$source) $strip_x
    }
}

for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        unit $row $column
    }
}

# source rails, one under each row, each on a substrate tap
lassign $ring ring_left ring_bottom ring_right ring_top
for {set row -1} {$row <= $rows} {incr row} {
    set y [array_y $row]
    set right [expr {[array_x $columns] + 0.7}]
    rect psd $ring_left [expr {$y - 6.2}] $right [expr {$y - 5.8}]
    rect psc [expr {$ring_left + 0.6}] [expr {$y - 6.08}] [expr {$right - 0.1}] [expr {$y - 5.92}]
    rect m1 [expr {$ring_left + 0.3}] [expr {$y - 6.15}] $right [expr {$y - 5.85}]
}

# shields
# The gate shields end on the dummy columns' vss strips and meet the shield lines of the gate channel.
# Under each drain channel a vss track on metal2 runs between the drain tracks and the ends of the
# units' gates. A vss plate on metal3 covers each row against the switches' gate stubs, which cross the
# array on metal4 with a vss stub between each two. The plates are tied to the next row's rail.
set shield_x [list [expr {[array_x -1] + [lindex [centre $unit_d] 0]}] \
                   [expr {[array_x $columns] + [lindex [centre $unit_d] 0]}]]
set shield_lines [expr {[llength $switches] / 3 + 2}]
for {set row 0} {$row < $rows} {incr row} {
    foreach slot $shield_tracks {
        set y [expr {[array_y $row] + $gate_track_base + $slot * $gate_track_pitch}]
        hwire m2 $gate_channel_x [lindex $shield_x 1] $y
        foreach x $shield_x {via 1 $x $y v h}
        for {set line 0} {$line < $shield_lines} {incr line} {
            via 2 [expr {$gate_channel_x + 2 * $line * $gate_line_pitch}] $y h v
        }
        lappend shield_ys $y
    }
}
for {set line 0} {$line < $shield_lines} {incr line} {
    vwire m3 [expr {$gate_channel_x + 2 * $line * $gate_line_pitch}] [lindex $shield_ys 0] [lindex $shield_ys end]
}
set shield_y [expr {$drain_track_base - $drain_track_pitch}]
for {set row 0} {$row < $rows} {incr row} {
    set y [array_y $row]
    set left [expr {[array_x -1] - 0.6}]
    set right [expr {[array_x $columns] + 0.6}]
    set top [expr {$y + $drain_track_base + 6 * $drain_track_pitch + 0.25}]
    rect m3 [expr {$left - 0.1}] [expr {$y + $gate_track_base - 0.3}] $right $top
    hwire m2 $left $right [expr {$y + $shield_y}]
    via 2 $left [expr {$y + $shield_y}] h v
    set rail_y [expr {$y + $row_pitch - 6.0}]
    vwire m3 $left $top $rail_y
    via 1 $left $rail_y h H
    via 2 $left $rail_y H v
}

# switch column right of the drain channel
# Devices run left to right as Md Ma Mgd Mg2 Mg1 Mgc Mgg of dac_switch, each with its left contact
# on the first net named. The supply, sum, dump and gate-line contacts rise on stacked vias to vertical
# metal3 rails over the column, the four controls leave on the right. The unit drain leaves low on
# metal4 to the drain channel, and the unit gate climbs on metal3 and leaves 2 um higher to the gate
# channel, so the two never run side by side. Devices stand 1.2 um apart, but Mgd is thick oxide, and
# the ThickGateOx marker that Magic grows 0.27 um around its diffusion must keep 0.27 um from thin
# diffusion (TGO.b): its neighbours stand 1.55 um off.
set rail_x [dict create dump 0.345 sum 2.055 vss 2.935 vgate 6.97 vdd 8.785]
set control_y [dict create steer 0.85 steer_b 1.27 gate_on 1.69 gate_off 2.11]
set gate_exit {-0.5 -0.85 0.8}
set drain_exit {-1.3 -1.45}
set line_mid_dy -1.2

proc switch_group {x y unit_gate unit_drain controls} {
    global pins rail_x control_y gate_exit drain_exit lines line_mid_dy
    set devices {
        switch_wide   0.6  steer_b  dump       unit_drain
        switch_wide   1.8  steer    unit_drain sum
        switch_thick  3.35 gate_off vss        unit_gate
        switch_narrow 4.9  gate_on  unit_gate  line_mid
        switch_mid    6.1  gate_on  line_mid   vgate
        switch_narrow 7.3  gate_off vgate      vgate
        switch_narrow 8.5  gate_off line_mid   vdd
    }
    set left_most [dict create]
    set index 0
    foreach {cell dx gate left right} $devices {
        set centre_x [expr {$x + $dx}]
        getcell $cell child 0 0 parent $centre_x $y
        set device_pins $pins($cell)
        foreach side {d s} {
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
        hwire m2 $gate_x [expr {$x + 9.75}] $track_y
        pin [dict get $controls $control] m2 [expr {$x + 9.6}] [expr {$track_y - 0.1}] [expr {$x + 9.9}] [expr {$track_y + 0.1}]
    }

    # bridges between neighbours on one net
    foreach {left right} {0 1 2 3 3 4 4 5} {
        lassign $contact($left,s) x1 - bottom1
        lassign $contact($right,d) x2 - bottom2
        set bottom [expr {min($bottom1, $bottom2)}]
        rect m1 $x1 $bottom $x2 [expr {$bottom + 0.18}]
    }

    # unit drain and unit gate down to their tracks, line_mid across to Mgg
    lassign $gate_exit gate_exit_x gate_track_dy gate_stub_dy
    lassign $drain_exit drain_exit_x drain_track_dy
    set ug_y [expr {$y + $gate_track_dy}]
    set ud_y [expr {$y + $drain_track_dy}]
    foreach {left net track_y} [list 0 unit_drain $ud_y 2 unit_gate $ug_y] {
        set stub_x [expr {([lindex $contact($left,s) 0] + [lindex $contact([expr {$left + 1}],d) 0]) / 2.0}]
        rect m1 [expr {$stub_x - 0.13}] [expr {$track_y - 0.15}] [expr {$stub_x + 0.13}] [lindex $contact($left,s) 1]
        via 1 $stub_x $track_y v h
        set stub($net) $stub_x
    }
    # line_mid low on metal1, away from the gate line's stack and plate
    set lm_y [expr {$y + $line_mid_dy}]
    set stub_x [expr {([lindex $contact(3,s) 0] + [lindex $contact(4,d) 0]) / 2.0}]
    lassign $contact(6,d) mid_x mid_y
    rect m1 [expr {$stub_x - 0.13}] [expr {$lm_y - 0.08}] [expr {$stub_x + 0.13}] [lindex $contact(3,s) 1]
    rect m1 [expr {$mid_x - 0.13}] [expr {$lm_y - 0.08}] [expr {$mid_x + 0.13}] $mid_y
    rect m1 $stub_x [expr {$lm_y - 0.08}] $mid_x [expr {$lm_y + 0.08}]

    # exits: the drain on metal4 at its track, the gate up a metal3 jog to its own height
    set exit_x [expr {$x + $drain_exit_x}]
    hwire m2 $exit_x $stub(unit_drain) $ud_y
    via 2 $exit_x $ud_y h H
    via 3 $exit_x $ud_y H h
    lappend lines($unit_drain) [list $ud_y $exit_x]
    set exit_x [expr {$x + $gate_exit_x}]
    set stub_y [expr {$y + $gate_stub_dy}]
    hwire m2 $exit_x $stub(unit_gate) $ug_y
    via 2 $exit_x $ug_y h v
    vwire m3 $exit_x $ug_y $stub_y
    via 3 $exit_x $stub_y v h
    lappend lines($unit_gate) [list $stub_y $exit_x]

    # gate line plate over Mgc, whose drain and source are both on the line
    lassign $contact(4,s) plate_left
    lassign $contact(5,s) plate_right
    rect m1 [expr {$plate_left - 0.13}] [expr {$y - 0.45}] [expr {$plate_right + 0.13}] [expr {$y - 0.035}]

    # stacks up to the rails
    # The narrow devices' contacts get a longer metal1 pad, reaching down and away from their gates.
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

set switch_count [expr {[llength $switches] / 3}]
set switch_y0 [expr {([array_y -1] - 6.2 + [array_y $rows] + 5.3) / 2.0 - ($switch_count - 1) * $switch_pitch / 2.0 - 0.35}]
set index 0
foreach {unit_gate unit_drain controls} $switches {
    switch_group $switch_x [expr {$switch_y0 + $index * $switch_pitch}] $unit_gate $unit_drain $controls
    incr index
}
set switch_top [expr {$switch_y0 + ($switch_count - 1) * $switch_pitch + 2.3}]
for {set index 1} {$index < $switch_count} {incr index} {
    set y [expr {$switch_y0 + ($index - 0.5) * $switch_pitch + [lindex $gate_exit 2]}]
    hwire m4 $gate_channel_x [expr {$drain_channel_x - 0.5}] $y
    via 3 $gate_channel_x $y v h
}

# metal3 lines: gate lines left of the array, drain lines right of it
set gate_lines {vgate}
set drain_lines {}
foreach {unit_gate unit_drain controls} $switches {
    lappend gate_lines $unit_gate
    lappend drain_lines $unit_drain
}
foreach net $gate_lines index [lsearch -all $gate_lines *] {
    set line_x($net) [expr {$gate_channel_x + (2 * $index + 1) * $gate_line_pitch}]
}
foreach net $drain_lines index [lsearch -all $drain_lines *] {
    set line_x($net) [expr {$drain_channel_x + $index * $drain_line_pitch}]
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
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track($key)
}

# boost diode: two rows of 12 under the array
# Tracks cross each row over the devices: boost_drain on the drains, vss on the sources, and the
# gate line above the poly contacts. The upper row's gate-line track runs on to the rail over the
# switch column, which is the link between the gate channel and the switches.
set diode_rows {-17.2 -10.2}
proc boost_row {y last_drain_x last_gate_x} {
    global pins lines line_x boost_line_x ring_left
    set device_pins $pins(boost_diode)
    lassign [centre [dict get $device_pins d]] drain_dx
    lassign [centre [dict get $device_pins s]] source_dx
    set gate_top [expr {$y + [lindex [dict get $device_pins g] 3]}]
    set gate_track [expr {$y + 3.4}]
    for {set index 0} {$index < 12} {incr index} {
        set x [expr {2.6 + 3.6 * $index}]
        getcell boost_diode child 0 0 parent $x $y
        via 1 [expr {$x + $drain_dx}] [expr {$y + 1.0}] v h
        via 1 [expr {$x + $source_dx}] [expr {$y - 1.0}] v h
        rect m1 [expr {$x - 0.13}] [expr {$gate_top - 0.1}] [expr {$x + 0.13}] [expr {$gate_track + 0.15}]
        via 1 $x $gate_track v h
    }
    hwire m2 [expr {2.6 + $drain_dx}] $last_drain_x [expr {$y + 1.0}]
    hwire m2 [expr {$ring_left + 0.25}] [expr {$x + $source_dx}] [expr {$y - 1.0}]
    via 1 [expr {$ring_left + 0.25}] [expr {$y - 1.0}] v h
    hwire m2 $line_x(vgate) [expr {max($x, $last_gate_x)}] $gate_track
    via 2 $line_x(vgate) $gate_track h v
    lappend lines(vgate) [list $gate_track]
    via 2 $boost_line_x [expr {$y + 1.0}] h v
}
set vgate_x [expr {$switch_x + [dict get $rail_x vgate]}]
set boost_switch_x [expr {$vgate_x - 0.255}]
boost_row [lindex $diode_rows 0] $boost_line_x 0
boost_row [lindex $diode_rows 1] [expr {$boost_switch_x - 0.255}] $vgate_x
vwire m3 $boost_line_x [expr {[lindex $diode_rows 0] + 1.0}] [expr {[lindex $diode_rows 1] + 1.0}]
via 2 $vgate_x [expr {[lindex $diode_rows 1] + 3.4}] h v

# lines, each from its lowest point to its highest, with the switches' metal4 stubs
foreach net [concat $gate_lines $drain_lines] {
    set x $line_x($net)
    set ys {}
    foreach point $lines($net) {
        lassign $point y exit_x
        lappend ys $y
        if {$exit_x ne ""} {
            hwire m4 $x $exit_x $y
            via 3 $x $y v h
        }
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# output cascodes, boost switch and pull-down under the switch column
# B and A share their source contact under the sum rail. The dump cascode, the boost switch and the
# pull-down each stand with one contact under the rail of their net.
set upper_y -9.0
set lower_y -14.0
proc cascode {cell x y gate} {
    global pins
    getcell $cell child 0 0 parent $x $y
    set gate_box [dict get $pins($cell) g]
    set top [expr {$y + [lindex $gate_box 3] + 0.3}]
    rect m1 [expr {$x - 0.13}] [expr {$y + [lindex $gate_box 1]}] [expr {$x + 0.13}] $top
    pin $gate m1 [expr {$x - 0.13}] [expr {$y + [lindex $gate_box 1]}] [expr {$x + 0.13}] $top
}
set sum_x [expr {$switch_x + [dict get $rail_x sum]}]
set dump_x [expr {$switch_x + [dict get $rail_x dump]}]
set vss_x [expr {$switch_x + [dict get $rail_x vss]}]
set vdd_x [expr {$switch_x + [dict get $rail_x vdd]}]
cascode cascode [expr {$sum_x - 0.44}] $upper_y gate_b
cascode cascode [expr {$sum_x + 0.44}] $upper_y gate_a
cascode cascode [expr {$dump_x + 0.44}] $lower_y gate_d
cascode boost_switch $boost_switch_x $upper_y boost
cascode pull_down $boost_switch_x $lower_y pwr_b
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
hwire m2 [expr {$dump_x + 0.88}] $vdd_x $vdd_y
via 2 $vdd_x $vdd_y h v
set pull_y [expr {$lower_y - 0.2}]
via 1 [expr {$boost_switch_x - 0.255}] $pull_y v h
hwire m2 $vss_x [expr {$boost_switch_x - 0.255}] $pull_y
via 2 $vss_x $pull_y h v

# ring of substrate taps
foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}] \
                           $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top \
                           $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top \
                           [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect psc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}
foreach y [list [expr {$ring_top - 0.25}] [expr {$ring_bottom + 0.25}]] {
    via 1 $vss_x $y h V
    via 2 $vss_x $y V v
}

# rails over the switch column
foreach {net low high} [list dump [expr {$lower_y + 0.3}] $switch_top sum [expr {$upper_y + 0.5}] $switch_top \
                            vss [expr {$ring_bottom + 0.25}] [expr {$ring_top - 0.25}] \
                            vgate [expr {$lower_y + 0.1}] $switch_top vdd $vdd_y $switch_top] {
    set x [expr {$switch_x + [dict get $rail_x $net]}]
    vwire m3 $x $low $high
    pin $net m3 [expr {$x - 0.1}] [expr {$high - 0.5}] [expr {$x + 0.1}] [expr {$high + 0.15}]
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
