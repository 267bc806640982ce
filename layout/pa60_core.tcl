# pa60_core drawn in rows of devices with a routing channel between rows.
# Pins that leave a device upward are brought to Metal2, downward to Metal4. Every net's Metal3
# track in each channel and every Metal4 spine is given in the tables below the device sizes.
# Run from build/layout with the kit's magicrc.

# output pair
set output_count 8
set output_nx 2
set ballast_w 2.0
set ballast_l 0.5
set bypass_side 20.0
set output_neutral_side 4.1
set output_shunt {2.0 0.96}

# driver
set driver_count 4
set driver_nx 5
set driver_ref_nx 1
set driver_feed {2.0 0.5}
set driver_neutral_side 4.5
set driver_shunt {2.0 0.96}

# adaptive bias
set reference_count 2
set reference_ballast {2.0 1.27}
set feedback {10.0 0.7}
set mirror_pmos {60.0 0.15 12}
set bias_string {0.5 67.8 2}
set bias_nmos {4.0 2.0}
set bleed_count 5
set bias_sink {{4.0 2.0} {4.0 2.0} {4.0 2.0} {4.0 2.0} {2.0 2.0}}
set detector_count 4
set detector_coupling 4.0
set detector_bias {0.5 19.3 2}
set detector_stopper {1.0 1.0}
set detector_degeneration {1.0 2.5}
set detector_supply {0.5 222.0 6}
set detector_ref_nx 1
set detector_ref_count 2
set enable_nmos {1.0 0.13}
set inverter_pmos {1.0 0.13}
set inverter_nmos {0.5 0.13}

# bias dac
set dac_start_pmos {10.0 0.5}
set dac_start_tail {0.15 10.0}
set dac_start_nmos {1.0 1.0}
set dac_ptat_pmos {2.0 0.5}
set dac_core_count 8
set dac_core_r {1.0 22.2}
set dac_unit {1.0 4.0}
set dac_diode_count 4
set dac_base_count 34
set dac_switch {2.0 0.13}
set dac_mirror {160.0 0.5 16}
set dac_output_count 4
set dac_bypass 52.0
set dac_driver_mirror {53.0 0.5 5}
set dac_driver_count 5
set dac_vbe_mirror {10.0 1.0}
set dac_vbe_nmos {1.0 2.0}
set dac_vbe_r {1.0 370.0 16}
set dac_vbe_cap 18.0

# routing pitches
set track_pitch 0.6
set track_width 0.3
set spine_pitch 0.8
set spine_width 0.3
set stub_width 0.2
set device_gap 1.2
set channel_margin 0.8

# detector coupling lines rise on Metal4 through the gap between the first two bypass capacitors
set detector_spine 22.4

# tracks of each channel from its floor: a net per track, or nets whose spans leave a gap;
# "-" keeps a track empty beside an rf line
set channel_tracks {
    0 {d_nd}
    1 {d_nd ib_output vcc}
    2 {d_ns d_nd d_nbias d_nb d_na d_ncc d_nf d_nv d_ct4 d_ct3 d_ct2 d_ct1 d_ct0 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0 ib_driver vcc}
    3 {d_ns d_nd d_na d_nf d_d4 d_d3 d_d2 d_d1 d_d0 d_ct4 d_ct3 d_ct2 d_ct1 d_ct0 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0
       code4 code3 code2 code1 code0 vss vcc}
    4 {d_ns d_nd d_nbias d_ncc d_d4 d_d3 d_d2 d_d1 d_d0 d_ct4 d_ct3 d_ct2 d_ct1 d_ct0 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0
       code4 code3 code2 code1 code0 vss}
    5 {d_nd d_nbias d_d4 d_d3 d_d2 d_d1 vss}
    6 {d_nbias d_nb vss d_nv
       {d_ne d_r1_1 d_r1_3 d_r1_5 d_r1_7 d_r1_9 d_r1_11 d_r1_13 d_r1_15}}
    7 {{d_nb a_rdet_1 a_rdet_3 a_rdet_5 a_rbb_1 vb_out} {d_na d_r1_2 d_r1_4 d_r1_6 d_r1_8 d_r1_10 d_r1_12 d_r1_14}
       vss d_ncc d_nv}
    8 {a_vdet a_nbb a_g a_enb vss ib_output vcc {a_rdet_2 a_rdet_4}}
    9 {adaptive_en a_nbb a_g a_enb vss ib_output vcc}
    10 {{adaptive_en a_edn1 a_edn2 a_edn3 a_edn4} a_vdet {a_g a_bn1 a_bn2 a_bn3 a_bn4} vss ib_output vcc
        {a_bp4 a_bp3 a_bp2 a_bp1 a_er1 a_er2} {a_edp4 a_edp3 a_edp2 a_edp1} {a_rbp_1 a_rbn_1}}
    11 {a_vdet a_g {a_bp a_bn} vss ib_output}
    12 {{a_bp a_bn} vss {o_ep4 o_ep3 o_ep2 o_ep1 o_en1 o_en2 o_en3 o_en4} - {pa_in_p pa_in_n}}
    13 {{pa_out_p pa_out_n} - vss {o_ep5 o_en5} {o_ep6 o_en6} {o_ep7 o_en7} {o_ep8 o_en8}}
    14 {vss {ib_driver vb_driver} - {drv_in_p drv_in_n}}
    15 {{drv_out_p drv_out_n} - vss ib_driver}
}

# spines left of the rows, from the rows outward; vss lies between ib_output and ib_driver as their shield
set spine_slots {vcc ib_output vss ib_driver a_vdet a_g a_nbb a_enb adaptive_en
    d_nd d_na d_nb d_nbias d_ns d_ncc d_nf d_nv d_d0 d_d1 d_d2 d_d3 d_d4
    d_ct0 d_ct1 d_ct2 d_ct3 d_ct4 d_cb0 d_cb1 d_cb2 d_cb3 d_cb4 code0 code1 code2 code3 code4}
set spine_at [list a_bp [expr {-$detector_spine}] a_bn $detector_spine]

# rf lines: the side of the axis each one serves, where its port label sits, and the pairs that
# cross the axis to reach the neutralization capacitors
set port_edges {pa_in_p left pa_in_n right pa_out_p left pa_out_n right
    drv_in_p left drv_in_n right drv_out_p left drv_out_n right}
set crossings {pa_out_p left pa_out_n right drv_out_p left drv_out_n right}

# inner nets that the testbenches probe, labelled on their track under their schematic names,
# because the PCell's own emitter text would name them otherwise
set probes {a_er1 xadaptive_er1 a_er2 xadaptive_er2 o_ep1 xoutput_ep1 o_en1 xoutput_en1}

source npn_cells.tcl
drc off
snap internal
units microns

proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack at one point between two metal levels (1 to 6)
proc stack {x y from to} {
    if {$from > $to} {lassign [list $to $from] from to}
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            pad metal6 $x $y 0.82
            pad via5 $x $y 0.31
        } else {
            pad via$level $x $y 0.15
        }
    }
    # metal left alone between two vias is stretched to its minimum area
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        if {$level < 5} {rect metal$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]}
    }
}

# device cells: each records its box and its pins {name x y side}, Metal2 at an up pin, Metal4 at a down pin
proc finish {cell} {
    global cell_box cell_keep
    select top cell
    set cell_box($cell) [lmap value [box values] {expr {$value}}]
    set cell_keep($cell) $cell_box($cell)
    save $cell
}

proc labels_of {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lappend found [list [lindex $line 7] [expr {[lindex $line 2] * $scale}] [expr {[lindex $line 3] * $scale}]]
        }
    }
    return $found
}

proc mos {type w l {fingers 1}} {
    global cell_pins
    set cell [string map {. p} "${type}_${w}_${l}_$fingers"]
    if {[info exists cell_pins($cell)]} {return $cell}
    load $cell -silent
    set width [expr {$w / double($fingers)}]
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] [list w $width l $l nf $fingers botc 0 topc 1 guard 0 conn_gates [expr {$fingers > 1}] viagate 0 polycov 50]]
    save $cell
    select top cell
    set bottom [lindex [box values] 1]
    set pins {}
    set strips {}
    set gates {}
    foreach label [labels_of $cell] {
        lassign $label name x y
        switch -glob $name {
            G* {lappend gates [list $x $y]}
            [DS]* {lappend strips [list $x $y]}
        }
    }
    # gates join on Metal1 and leave through a Via1 above the device, clear of the strips' Metal2
    foreach gate $gates {
        lassign $gate x y
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.75}]
        stack $x [expr {$y + 0.6}] 1 2
        lappend pins [list G $x [expr {$y + 0.6}] up]
    }
    # the generator leaves the last strip of an even finger count unlabelled, so strips are
    # counted from the first two: D, S, D, ... from the left
    set strips [lsort -real -index 0 $strips]
    lassign [lindex $strips 0] first y
    set pitch [expr {[lindex $strips 1 0] - $first}]
    for {set index 0} {$index <= $fingers} {incr index} {
        set x [expr {$first + $index * $pitch}]
        set name [expr {$index % 2 ? "S" : "D"}]
        # alternate strips leave at two heights so that their via pads clear each other
        set exit [expr {$bottom - 0.4 - 0.55 * ($index % 2)}]
        rect metal2 [expr {$x - 0.1}] $exit [expr {$x + 0.1}] $y
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] $y
        stack $x $exit 2 4
        lappend pins [list $name $x $exit down]
    }
    if {$type eq "sg13_lv_pmos"} {
        select top cell
        lassign [box values] x1 y1 x2 y2
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    set cell_pins($cell) $pins
    finish $cell
    return $cell
}

# a resistor leaves R1 up and R2 down, or both down when the cell is called with "down"
proc rppd {w l {ends split}} {
    global cell_pins
    set cell [string map {. p} "rppd_${w}_${l}_$ends"]
    if {[info exists cell_pins($cell)]} {return $cell}
    load $cell -silent
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0]]
    save $cell
    foreach label [labels_of $cell] {
        lassign $label name x y
        set end($name) $y
    }
    set top $end(R1)
    set bottom $end(R2)
    # a narrow resistor's end pad is under the Metal2 minimum area
    foreach y [list $top $bottom] {
        rect metal2 -0.15 [expr {$y - 0.25}] 0.15 [expr {$y + 0.25}]
    }
    if {$ends eq "split"} {
        stack 0 $bottom 2 4
        set pins [list [list R1 0 $top up] [list R2 0 $bottom down]]
    } else {
        set side [expr {$w / 2.0 - 0.25}]
        stack $side $top 2 4
        stack [expr {-$side}] $bottom 2 4
        set pins [list [list R1 $side $top down] [list R2 [expr {-$side}] $bottom down]]
    }
    set cell_pins($cell) $pins
    finish $cell
    return $cell
}

# C1 is the top plate; "flip" takes it down and the bottom plate up
proc cmim {side {orient normal}} {
    global cell_pins
    set cell [string map {. p} "cmim_${side}_$orient"]
    if {[info exists cell_pins($cell)]} {return $cell}
    load $cell -silent
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    set half [expr {$side / 2.0}]
    set plate [expr {$half + 0.6}]
    set sign [expr {$orient eq "normal" ? 1 : -1}]
    # top plate: TopMetal1 tab out past the bottom plate, then TopVia1 onto a Metal5 island
    set top_y [expr {$sign * ($plate + 1.4)}]
    rect metal6 -0.82 [expr {min($sign * ($half - 0.5), $top_y)}] 0.82 [expr {max($sign * ($half - 0.5), $top_y)}]
    pad metal5 0 $top_y 0.31
    # bottom plate: Metal5 tab to the other side, away from the cap for Via4
    set bottom_y [expr {-$sign * ($plate + 1.0)}]
    rect metal5 -0.3 [expr {min(-$sign * $plate, $bottom_y - 0.15)}] 0.3 [expr {max(-$sign * $plate, $bottom_y + 0.15)}]
    # Via3 and Via2 stacked on a Via4 lose their connection in Magic, so an up pin steps aside on Metal4
    stack 0 $top_y 6 4
    stack 0 $bottom_y 5 4
    set up_y [expr {$orient eq "normal" ? $top_y : $bottom_y}]
    rect metal4 -0.15 [expr {$up_y - 0.15}] 0.85 [expr {$up_y + 0.15}]
    stack 0.7 $up_y 4 2
    if {$orient eq "normal"} {
        set pins [list [list C1 0.7 $top_y up] [list C2 0 $bottom_y down]]
    } else {
        set pins [list [list C1 0 $top_y down] [list C2 0.7 $bottom_y up]]
    }
    set cell_pins($cell) $pins
    finish $cell
    return $cell
}

# npn13G2 from the kit's PCell; the emitter leaves down, or up with "up"
proc npn {nx {emitter down}} {
    global cell_pins npn_geometry
    set cell "npn_${nx}_$emitter"
    if {[info exists cell_pins($cell)]} {return $cell}
    if {[lsearch [cellname list allcells] npn13g2_nx$nx] < 0} {
        gds readonly true
        gds read npn13g2_nx$nx.gds
    }
    load $cell -silent
    box values 0 0 0 0
    getcell npn13g2_nx$nx child 0 0 parent 0 0
    set geometry $npn_geometry($nx)
    lassign [dict get $geometry collector] cx1 cy1 cx2 cy2
    lassign [dict get $geometry base] bx1 by1 bx2 by2
    lassign [dict get $geometry emitter] ex1 ey1 ex2 ey2
    set middle [expr {($cx1 + $cx2) / 2.0}]
    set left [expr {$bx1 + 0.4}]
    set right [expr {$ex2 - 0.4}]
    set collector_y [expr {$cy2 + 0.5}]
    rect metal1 [expr {$middle - 0.15}] $cy1 [expr {$middle + 0.15}] [expr {$collector_y + 0.15}]
    stack $middle $collector_y 1 2
    set base_y [expr {$by1 - 0.5}]
    rect metal1 [expr {$left - 0.15}] [expr {$base_y - 0.15}] [expr {$left + 0.15}] $by2
    stack $left $base_y 1 4
    set pins [list [list C $middle $collector_y up] [list B $left $base_y down]]
    if {$emitter eq "down"} {
        set emitter_y [expr {$by1 - 1.2}]
        rect metal2 [expr {$right - 0.1}] $emitter_y [expr {$right + 0.1}] $ey2
        stack $right $emitter_y 2 4
        lappend pins [list E $right $emitter_y down]
    } else {
        set emitter_y [expr {$cy2 + 1.2}]
        set right [expr {$cx2 - 0.4}]
        rect metal2 [expr {$right - 0.1}] $ey1 [expr {$right + 0.1}] $emitter_y
        lappend pins [list E $right $emitter_y up]
    }
    set cell_pins($cell) $pins
    finish $cell
    lassign [dict get $geometry frame] fx1 fy1 fx2 fy2
    global cell_box cell_keep
    lassign $cell_box($cell) x1 y1 x2 y2
    set cell_keep($cell) [list [expr {min($x1, $fx1)}] [expr {min($y1, $fy1)}] [expr {max($x2, $fx2)}] [expr {max($y2, $fy2)}]]
    return $cell
}

# substrate or well tie
proc tap {kind side} {
    global cell_pins
    set cell "tap_${kind}_$side"
    if {[info exists cell_pins($cell)]} {return $cell}
    load $cell -silent
    if {$kind eq "p"} {
        rect psd -0.5 -0.5 0.5 0.5
        rect psc -0.3 -0.3 0.3 0.3
    } else {
        rect nwell -0.9 -0.9 0.9 0.9
        rect nsd -0.5 -0.5 0.5 0.5
        rect nsc -0.3 -0.3 0.3 0.3
    }
    stack 0 0 1 [expr {$side eq "up" ? 2 : 4}]
    set cell_pins($cell) [list [list T 0 0 $side]]
    finish $cell
    return $cell
}

# rows: each item is {cell name mirror pin net ...}; pins of one name take the same net
# a tie goes in every 12 um of a row with transistors or resistors, for the latch-up rules
set rows {}
proc row {items {well ""}} {
    global rows device_gap
    if {[llength [lsearch -all -not -glob [lmap entry $items {lindex $entry 0}] cmim_*]] > 0} {
        set kind [expr {$well eq "nwell" ? "n" : "p"}]
        set net [expr {$well eq "nwell" ? "vcc" : "vss"}]
        set spaced {}
        set run 0.0
        set count 0
        foreach entry $items {
            lassign [keep_of $entry] k1 k2 k3 k4
            set open [expr {![string match tap_* [lindex $entry 0]] && [lindex $entry 0] ne "gap"}]
            if {$run + $k3 - $k1 > 12.0 && $open} {
                lappend spaced [item [tap $kind [expr {$count % 2 ? "up" : "down"}]] tie_[llength $rows]_$count T $net]
                incr count
                set run 0.0
            }
            lappend spaced $entry
            set run [expr {$open ? $run + $k3 - $k1 + $device_gap : 0.0}]
        }
        set items $spaced
    }
    lappend rows [list $items $well]
}

# empty width in a row, to keep it symmetric about the axis
proc gap {width} {
    return [list gap $width 0 {}]
}

proc keep_of {entry} {
    global cell_keep
    if {[lindex $entry 0] eq "gap"} {return [list 0.0 0.0 [lindex $entry 1] 0.0]}
    return $cell_keep([lindex $entry 0])
}

proc item {cell name args} {
    set mirror 0
    if {[lindex $args 0] eq "mirror"} {
        set mirror 1
        set args [lrange $args 1 end]
    }
    return [list $cell $name $mirror $args]
}

# placement, channel tracks and spines, all from the tables above
proc build {top ports} {
    global rows cell_box cell_keep cell_pins device_gap track_pitch track_width spine_pitch spine_width
    global channel_margin stub_width channel_tracks spine_slots spine_at crossings port_edges probes
    load $top -silent
    set count [llength $rows]

    # x of every item, rows centred on the differential axis at x = 0
    set left_edge 0.0
    for {set r 0} {$r < $count} {incr r} {
        lassign [lindex $rows $r] items well
        set width [expr {-$device_gap}]
        foreach entry $items {
            lassign [keep_of $entry] k1 k2 k3 k4
            set width [expr {$width + $k3 - $k1 + $device_gap}]
        }
        set cursor [expr {-$width / 2.0}]
        set left_edge [expr {min($left_edge, $cursor)}]
        set placed {}
        set height 0.0
        foreach entry $items {
            lassign $entry cell name mirror nets
            lassign [keep_of $entry] k1 k2 k3 k4
            if {$cell ne "gap"} {
                lassign $cell_box($cell) m1 m2 m3 m4
                set ll [expr {$mirror ? $cursor + $k3 - $m3 : $cursor + $m1 - $k1}]
                lappend placed [list $cell $name $mirror $nets $ll [expr {$m2 - $k2}]]
                set height [expr {max($height, $k4 - $k2)}]
            }
            set cursor [expr {$cursor + $k3 - $k1 + $device_gap}]
        }
        set row_items($r) $placed
        set row_height($r) $height
        set row_span($r) [list [expr {-$width / 2.0}] [expr {$width / 2.0}]]
    }

    # pins of each row, y from the row's base
    for {set r 0} {$r < $count} {incr r} {
        set up($r) {}
        set down($r) {}
        foreach entry $row_items($r) {
            lassign $entry cell name mirror nets ll lift
            lassign $cell_box($cell) m1 m2 m3 m4
            foreach pin $cell_pins($cell) {
                lassign $pin pin_name x y side
                if {![dict exists $nets $pin_name]} {error "$name: pin $pin_name has no net"}
                set net [dict get $nets $pin_name]
                set gx [expr {$mirror ? $ll + $m3 - $x : $ll + $x - $m1}]
                set gy [expr {$y - $m2 + $lift}]
                lappend $side\($r) [list $net $gx $gy $name]
            }
        }
    }

    # channel c lies under row c: down pins of row c and up pins of row c - 1
    for {set c 0} {$c <= $count} {incr c} {
        set members($c) {}
        if {$c < $count} {
            foreach pin $down($c) {
                lassign $pin net x py name
                lappend members($c) [list $net $x $py down $c $name]
            }
        }
        if {$c > 0} {
            foreach pin $up([expr {$c - 1}]) {
                lassign $pin net x py name
                lappend members($c) [list $net $x $py up [expr {$c - 1}] $name]
            }
        }
        foreach pin $members($c) {dict set used([lindex $pin 0]) $c 1}
    }

    # spines: named slots left of the widest row, or a fixed x
    set slot 0
    foreach net $spine_slots {
        set spine_x($net) [expr {$left_edge - 2.0 - $slot * $spine_pitch}]
        incr slot
    }
    foreach {net x} $spine_at {set spine_x($net) $x}
    foreach net [array names used] {
        if {[dict size $used($net)] > 1 && ![info exists spine_x($net)]} {error "$net reaches several channels and has no spine"}
    }

    set y 0.0
    set half [expr {$track_width / 2.0}]
    for {set c 0} {$c <= $count} {incr c} {
        set tracks [dict get $channel_tracks $c]
        array unset track
        set index 0
        foreach entry $tracks {
            foreach net $entry {if {$net ne "-"} {set track($net) $index}}
            incr index
        }

        # span of each net over its own pins, out to its spine or its port's edge
        set spans [dict create]
        foreach pin $members($c) {
            lassign $pin net x py side r
            if {![info exists track($net)]} {error "channel $c: $net has no track"}
            set lo [expr {$x - 0.3}]
            set hi [expr {$x + 0.3}]
            if {[dict exists $crossings $net]} {
                # a crossed line spans only its own half; the far pin is reached below
                if {($x < 0) != ([dict get $crossings $net] eq "left")} {continue}
            }
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                set lo [expr {min($a, $lo)}]
                set hi [expr {max($b, $hi)}]
            }
            dict set spans $net [list $lo $hi]
            if {[dict exists $port_edges $net]} {set edge_row($net) $r}
        }
        foreach net [array names track] {
            if {![dict exists $spans $net]} {error "channel $c: $net has a track and no pin"}
        }
        foreach net [dict keys $spans] {
            lassign [dict get $spans $net] lo hi
            if {[info exists spine_x($net)]} {
                set lo [expr {min($lo, $spine_x($net) - 0.3)}]
                set hi [expr {max($hi, $spine_x($net) + 0.3)}]
            }
            if {[dict exists $port_edges $net]} {
                lassign $row_span($edge_row($net)) e1 e2
                if {[dict get $port_edges $net] eq "left"} {set lo $e1} else {set hi $e2}
            }
            dict set spans $net [list $lo $hi]
        }

        # nets sharing a track must leave a gap
        foreach entry $tracks {
            set sorted [lsort -real -index 1 [lmap net [lsearch -all -inline -not $entry -] {list $net [lindex [dict get $spans $net] 0]}]]
            for {set k 1} {$k < [llength $sorted]} {incr k} {
                set before [lindex $sorted [expr {$k - 1}] 0]
                set after [lindex $sorted $k 0]
                if {[lindex [dict get $spans $before] 1] + 0.5 > [lindex [dict get $spans $after] 0]} {
                    error "channel $c: $before and $after overlap on one track"
                }
            }
        }

        set height [expr {2 * $channel_margin + max(1, [llength $tracks]) * $track_pitch}]
        foreach net [dict keys $spans] {
            lassign [dict get $spans $net] lo hi
            set ty [expr {$y + $channel_margin + ($track($net) + 0.5) * $track_pitch}]
            rect metal3 $lo [expr {$ty - $half}] $hi [expr {$ty + $half}]
            set track_y($net) $ty
            if {[info exists spine_x($net)]} {
                pad via3 $spine_x($net) $ty 0.15
                lappend spine_ys($net) $ty
            }
            if {$net in $ports && ![info exists labelled($net)]} {
                set labelled($net) 1
                if {[dict exists $port_edges $net] && [dict get $port_edges $net] eq "left"} {
                    box values [q [expr {$lo + 0.1}]]um [q [expr {$ty - 0.1}]]um [q [expr {$lo + 0.2}]]um [q [expr {$ty + 0.1}]]um
                } else {
                    box values [q [expr {$hi - 0.2}]]um [q [expr {$ty - 0.1}]]um [q [expr {$hi - 0.1}]]um [q [expr {$ty + 0.1}]]um
                }
                label $net c metal3
            }
            if {[dict exists $probes $net] && ![info exists labelled($net)]} {
                set labelled($net) 1
                set middle [expr {($lo + $hi) / 2.0}]
                box values [q [expr {$middle - 0.05}]]um [q [expr {$ty - 0.1}]]um [q [expr {$middle + 0.05}]]um [q [expr {$ty + 0.1}]]um
                label [dict get $probes $net] c metal3
            }
        }
        set base [expr {$y + $height + $channel_margin}]

        # up stubs of the row below, down stubs of this row
        foreach pin $members($c) {
            lassign $pin net x py side r name
            set ty $track_y($net)
            set gy [expr {$side eq "up" ? $py : $py + $base}]
            if {[dict exists $crossings $net] && ($x < 0) != ([dict get $crossings $net] eq "left")} {
                cross $net $x $gy $ty [dict get $spans $net] [dict get $crossings $net]
                continue
            }
            if {$side eq "up"} {
                rect metal2 [expr {$x - $stub_width / 2}] $gy [expr {$x + $stub_width / 2}] [expr {$ty + 0.1}]
                pad via2 $x $ty 0.15
            } else {
                rect metal4 [expr {$x - $stub_width / 2}] [expr {$ty - 0.1}] [expr {$x + $stub_width / 2}] $gy
                pad via3 $x $ty 0.15
            }
        }
        if {$c == $count} {break}

        # the row itself
        foreach entry $row_items($c) {
            lassign $entry cell name mirror nets ll lift
            # placed by origin, because some generated cells carry a fixed box that getcell would align instead
            lassign $cell_box($cell) m1 m2 m3 m4
            set ox [q [expr {$mirror ? $ll + $m3 : $ll - $m1}]]
            set oy [q [expr {$base + $lift - $m2}]]
            if {$mirror} {
                getcell $cell h child 0 0 parent ${ox}um ${oy}um
            } else {
                getcell $cell child 0 0 parent ${ox}um ${oy}um
            }
            identify $name
        }
        lassign [lindex $rows $c] items well
        if {$well ne ""} {
            lassign $row_span($c) x1 x2
            rect $well [expr {$x1 - 0.6}] [expr {$base - 0.6}] [expr {$x2 + 0.6}] [expr {$base + $row_height($c) + 0.6}]
        }
        # up pins of this row sit at their y above the base
        set shifted {}
        foreach pin $up($c) {
            lassign $pin net x py name
            lappend shifted [list $net $x [expr {$py + $base}] $name]
        }
        set up($c) $shifted
        set members([expr {$c + 1}]) [lmap pin $members([expr {$c + 1}]) {
            lassign $pin net x py side r name
            if {$side eq "up"} {set py [expr {$py + $base}]}
            list $net $x $py $side $r $name
        }]
        set y [expr {$base + $row_height($c) + $channel_margin}]
    }

    # spines
    foreach net [array names spine_ys] {
        set ys [lsort -real $spine_ys($net)]
        set x $spine_x($net)
        rect metal4 [expr {$x - $spine_width / 2}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + $spine_width / 2}] [expr {[lindex $ys end] + 0.15}]
        if {$net in $ports && ![info exists labelled($net)]} {
            set labelled($net) 1
            box values [q [expr {$x - 0.1}]]um [q [lindex $ys 0]]um [q [expr {$x + 0.1}]]um [q [expr {[lindex $ys 0] + 0.2}]]um
            label $net c metal4
        }
    }
    foreach net $ports {
        if {![info exists labelled($net)]} {error "port $net has no wire"}
    }
}

# far pin of a crossed line, an up pin of a capacitor: the left line crosses the axis on Metal4
# along its own track, the right one on Metal3 one track higher, so the two never meet
proc cross {net x py ty span own} {
    global track_pitch stub_width track_width
    set half [expr {$track_width / 2.0}]
    lassign $span lo hi
    if {$own eq "left"} {
        set inner [expr {$hi - 0.15}]
        pad via3 $inner $ty 0.15
        rect metal4 [expr {min($inner, $x) - 0.15}] [expr {$ty - $half}] [expr {max($inner, $x) + 0.15}] [expr {$ty + $half}]
        rect metal4 [expr {$x - 0.15}] $py [expr {$x + 0.15}] $ty
        # the pin's own Metal2 is under the minimum area once no stub leaves it
        rect metal2 [expr {$x - 0.15}] [expr {$py - 0.25}] [expr {$x + 0.15}] [expr {$py + 0.25}]
    } else {
        set inner [expr {$lo + 0.15}]
        set jump [expr {$ty + $track_pitch}]
        rect metal3 [expr {$inner - 0.15}] $ty [expr {$inner + 0.15}] $jump
        rect metal3 [expr {min($inner, $x) - 0.15}] [expr {$jump - $half}] [expr {max($inner, $x) + 0.15}] [expr {$jump + $half}]
        rect metal2 [expr {$x - $stub_width / 2}] $py [expr {$x + $stub_width / 2}] [expr {$jump + 0.1}]
        pad via2 $x $jump 0.15
    }
}

# one output unit: npn with its own ballast; units past the first half leave the emitter up
proc output_unit {side k mirror} {
    global output_count output_nx ballast_w ballast_l
    set upper [expr {$k > $output_count / 2}]
    set emitter "o_e$side$k"
    set npn [item [npn $output_nx [expr {$upper ? "up" : "down"}]] xoutput_q$side$k {*}$mirror \
        C pa_out_$side B pa_in_$side E $emitter]
    set nets [expr {$upper ? [list R1 $emitter R2 vss] : [list R1 vss R2 $emitter]}]
    set ballast [item [rppd $ballast_w $ballast_l] xoutput_re$side$k {*}$mirror {*}$nets]
    return [expr {$mirror eq "" ? [list $ballast $npn] : [list $npn $ballast]}]
}

proc bypass_row {first last orient} {
    global bypass_side
    set pin [expr {$orient eq "normal" ? "C2" : "C1"}]
    set items {}
    for {set k $last} {$k >= $first} {incr k -1} {
        lappend items [item [cmim $bypass_side $orient] xoutput_cep$k C1 o_ep$k C2 vss]
    }
    for {set k $first} {$k <= $last} {incr k} {
        lappend items [item [cmim $bypass_side $orient] xoutput_cen$k mirror C1 o_en$k C2 vss]
    }
    row $items
}

# common-centroid slots of the DAC sinks: two rows, each slot paired with its point mirror
proc dac_slots {} {
    global dac_base_count dac_diode_count
    set groups [list d_nd $dac_base_count d_nbias $dac_diode_count d_d0 1 d_d1 2 d_d2 4 d_d3 8 d_d4 16]
    set total 0
    foreach {net count} $groups {incr total $count}
    set columns [expr {($total + 2) / 2}]
    set pairs $columns
    # spread each group's pairs evenly over the pairs, ordered from the centre outward
    set keyed {}
    foreach {net count} $groups {
        set group_pairs [expr {$count / 2}]
        for {set k 0} {$k < $group_pairs} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $group_pairs}] $net $net]
        }
        if {$count % 2} {lappend keyed [list 0.0 $net vss]}
    }
    while {[llength $keyed] < $pairs} {lappend keyed [list 1.0 vss vss]}
    set keyed [lsort -real -index 0 $keyed]
    set order {}
    for {set k 0} {$k < $columns} {incr k} {
        set offset [expr {($k + 1) / 2}]
        lappend order [expr {$k % 2 ? $columns / 2 - 1 - $offset + 1 : $columns / 2 + $offset}]
    }
    for {set k 0} {$k < $columns} {incr k} {
        set lower($k) vss
        set upper($k) vss
    }
    foreach pair $keyed column $order {
        lassign $pair key first second
        set lower($column) $first
        set upper([expr {$columns - 1 - $column}]) $second
    }
    set result {}
    foreach name {lower upper} {
        set line {}
        for {set k 0} {$k < $columns} {incr k} {lappend line [set ${name}($k)]}
        lappend result $line
    }
    return $result
}

proc unit_row {nets index} {
    global dac_unit
    lassign $dac_unit w l
    set cell [mos sg13_lv_nmos $w $l]
    set items [list [item [tap p down] d_tap_l$index T vss] [item $cell xdac_dummy_l$index D vss S vss G vss]]
    set k 0
    foreach net $nets {
        set gate [expr {$net eq "vss" ? "vss" : "d_nbias"}]
        lappend items [item $cell xdac_unit_${index}_$k D $net S [expr {$net eq "vss" ? "vss" : "vss"}] G $gate]
        incr k
    }
    lappend items [item $cell xdac_dummy_r$index D vss S vss G vss] [item [tap p up] d_tap_r$index T vss]
    row $items
}

# long resistors as series segments of equal length
proc chain {name w l segments first last {mirror ""}} {
    set items {}
    set previous $first
    for {set k 1} {$k <= $segments} {incr k} {
        set next [expr {$k == $segments ? $last : "${name}_$k"}]
        set nets [expr {$k % 2 ? [list R1 $previous R2 $next] : [list R2 $previous R1 $next]}]
        lappend items [item [rppd $w [expr {$l / $segments}]] x${name}_$k {*}$mirror {*}$nets]
        set previous $next
    }
    return $items
}

# bias dac
lassign $dac_start_pmos w l
row [list [item [cmim $dac_bypass] xdac_cby C1 vcc C2 d_nd]]
set items [list [item [tap n down] d_ntap1 T vcc] [item [mos sg13_lv_pmos {*}$dac_mirror] xdac_mpd D d_nd G d_nd S vcc]]
for {set k 1} {$k <= $dac_output_count} {incr k} {
    lappend items [item [mos sg13_lv_pmos {*}$dac_mirror] xdac_mpo$k D ib_output G d_nd S vcc]
}
lappend items [item [tap n up] d_ntap2 T vcc]
row $items nwell
set items [list [item [tap n down] d_ntap3 T vcc] \
    [item [mos sg13_lv_pmos $w $l] xdac_mpa D d_na G d_na S vcc] \
    [item [mos sg13_lv_pmos $w $l] xdac_mpb D d_nb G d_na S vcc] \
    [item [mos sg13_lv_pmos $w $l] xdac_mpc D d_ncc G d_na S vcc] \
    [item [mos sg13_lv_pmos {*}$dac_ptat_pmos] xdac_mp3 D d_nbias G d_na S vcc] \
    [item [mos sg13_lv_pmos {*}$dac_vbe_mirror] xdac_mps D d_nbias G d_nf S vcc] \
    [item [mos sg13_lv_pmos {*}$dac_vbe_mirror] xdac_mpf D d_nf G d_nf S vcc] \
    [item [mos sg13_lv_pmos {*}$dac_vbe_mirror] xdac_mpg D d_nv G d_nf S vcc] \
    [item [mos sg13_lv_pmos {*}$dac_start_tail] xdac_msp D d_ns G vss S vcc]]
for {set k 1} {$k <= $dac_driver_count} {incr k} {
    lappend items [item [mos sg13_lv_pmos {*}$dac_driver_mirror] xdac_mpr$k D ib_driver G d_na S vcc]
}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend items [item [mos sg13_lv_pmos {*}$inverter_pmos] xdac_mi1p$bit D d_cb$bit G code$bit S vcc] \
        [item [mos sg13_lv_pmos {*}$inverter_pmos] xdac_mi2p$bit D d_ct$bit G d_cb$bit S vcc]
}
lappend items [item [tap n up] d_ntap4 T vcc]
row $items nwell
set items [list [item [tap p down] d_tap1 T vss] \
    [item [mos sg13_lv_nmos {*}$dac_start_nmos] xdac_ms2 D d_ns G d_nbias S vss] \
    [item [mos sg13_lv_nmos {*}$dac_start_nmos] xdac_ms1 D d_na G d_ns S vss] \
    [item [mos sg13_lv_nmos {*}$dac_vbe_nmos] xdac_mnf D d_nf G d_ncc S vss]]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend items [item [mos sg13_lv_nmos {*}$inverter_nmos] xdac_mi1n$bit D d_cb$bit G code$bit S vss] \
        [item [mos sg13_lv_nmos {*}$inverter_nmos] xdac_mi2n$bit D d_ct$bit G d_cb$bit S vss] \
        [item [mos sg13_lv_nmos {*}$dac_switch] xdac_msw$bit D d_nd G d_ct$bit S d_d$bit] \
        [item [mos sg13_lv_nmos {*}$dac_switch] xdac_mdp$bit D vcc G d_cb$bit S d_d$bit]
}
lappend items [item [tap p up] d_tap2 T vss]
row $items
set index 0
foreach nets [dac_slots] {
    unit_row $nets $index
    incr index
}
set items [list [item [tap p down] d_tap3 T vss] [item [npn 1] xdac_qa C d_nb B d_nb E vss]]
for {set k 1} {$k <= $dac_core_count} {incr k} {
    lappend items [item [npn 1] xdac_qb$k C d_na B d_nb E d_ne]
}
lassign $dac_vbe_r w l segments
lappend items [item [rppd {*}$dac_core_r] xdac_r0 R1 vss R2 d_ne] \
    [item [npn 1] xdac_qc C d_ncc B d_nv E vss] \
    [item [cmim $dac_vbe_cap flip] xdac_cc C1 d_nv C2 d_ncc] \
    {*}[chain d_r1 $w $l $segments d_nv vss] \
    [item [tap p up] d_tap4 T vss]
row $items

# adaptive bias
lassign $detector_supply w l segments
set items [list [item [tap p down] a_tap1 T vss] {*}[chain a_rdet $w $l $segments vcc a_vdet]]
lassign $bias_string w l segments
lappend items {*}[chain a_rbb $w $l $segments vcc a_nbb] \
    [item [rppd {*}$feedback] xadaptive_rf R1 ib_output R2 vb_out] \
    [item [tap p up] a_tap2 T vss]
row $items
set items [list [item [tap p down] a_tap3 T vss] [item [mos sg13_lv_nmos {*}$bias_nmos] xadaptive_mnb D a_nbb G a_nbb S vss]]
for {set k 1} {$k <= $bleed_count} {incr k} {
    lappend items [item [mos sg13_lv_nmos {*}$bias_nmos] xadaptive_mbl$k D a_g G a_nbb S vss]
}
set k 0
foreach size $bias_sink {
    incr k
    lappend items [item [mos sg13_lv_nmos {*}$size] xadaptive_mbc$k D ib_output G a_nbb S vss]
}
lappend items [item [mos sg13_lv_nmos {*}$enable_nmos] xadaptive_men D a_vdet G a_enb S vss] \
    [item [mos sg13_lv_nmos {*}$inverter_nmos] xadaptive_min D a_enb G adaptive_en S vss] \
    [item [tap p up] a_tap4 T vss]
row $items
row [list [item [tap n down] a_ntap1 T vcc] \
    [item [mos sg13_lv_pmos {*}$mirror_pmos] xadaptive_mpm1 D a_g G a_g S vcc] \
    [item [mos sg13_lv_pmos {*}$mirror_pmos] xadaptive_mpm2 D ib_output G a_g S vcc] \
    [item [mos sg13_lv_pmos {*}$inverter_pmos] xadaptive_mip D a_enb G adaptive_en S vcc] \
    [item [tap n up] a_ntap2 T vcc]] nwell

# detector pair either side of the reference npn, which sits on the axis
set left {}
set right {}
for {set k 1} {$k <= $detector_count} {incr k} {
    set left [linsert $left 0 [item [npn 1] xadaptive_qdp$k C a_g B a_bp$k E a_edp$k] \
        [item [rppd {*}$detector_stopper] xadaptive_rsp$k R1 a_bp R2 a_bp$k] \
        [item [rppd {*}$detector_degeneration] xadaptive_rep$k R1 vss R2 a_edp$k]]
    lappend right [item [rppd {*}$detector_degeneration] xadaptive_ren$k mirror R1 vss R2 a_edn$k] \
        [item [rppd {*}$detector_stopper] xadaptive_rsn$k mirror R1 a_bn R2 a_bn$k] \
        [item [npn 1] xadaptive_qdn$k mirror C a_g B a_bn$k E a_edn$k]
}
lassign $detector_bias w l segments
set middle [lreverse [chain a_rbp $w $l $segments a_bp a_vdet]]
for {set k 1} {$k <= $reference_count} {incr k} {
    lappend middle [item [npn 1] xadaptive_qr$k C ib_output B ib_output E a_er$k] \
        [item [rppd {*}$reference_ballast] xadaptive_rr$k R1 vss R2 a_er$k]
}
set outer {}
for {set k 1} {$k <= $detector_ref_count} {incr k} {
    lappend outer [item [npn $detector_ref_nx] xadaptive_qbr$k C a_vdet B a_vdet E vss]
}
lappend middle {*}[chain a_rbn $w $l $segments a_bn a_vdet mirror]
row [list [item [tap p down] a_tap5 T vss] [lindex $outer 0] {*}$left {*}$middle {*}$right {*}[lrange $outer 1 end] \
    [item [tap p up] a_tap6 T vss]]

# output pair: bypass capacitors under and over the npn row, mirror-symmetric about the axis
set half [expr {$output_count / 2}]
bypass_row 1 $half normal
set items [list [item [tap p down] o_tap1 T vss]]
for {set k $output_count} {$k >= 2} {incr k -1} {lappend items {*}[output_unit p $k ""]}
lappend items [item [cmim $detector_coupling] xadaptive_ccp C1 pa_out_p C2 a_bp] \
    {*}[output_unit p 1 ""] \
    [item [cmim $output_neutral_side flip] xoutput_cnp C1 pa_in_p C2 pa_out_n] \
    [item [tap p down] o_tap3 T vss] \
    [item [rppd {*}$output_shunt down] xoutput_rsh mirror R1 pa_in_p R2 pa_in_n] \
    [item [tap p down] o_tap4 T vss] \
    [item [cmim $output_neutral_side flip] xoutput_cnn mirror C1 pa_in_n C2 pa_out_p] \
    {*}[output_unit n 1 mirror] \
    [item [cmim $detector_coupling] xadaptive_ccn mirror C1 pa_out_n C2 a_bn]
for {set k 2} {$k <= $output_count} {incr k} {lappend items {*}[output_unit n $k mirror]}
lappend items [item [tap p up] o_tap2 T vss]
row $items
bypass_row [expr {$half + 1}] $output_count flip

# driver: its reference and feed at the outer left end, an equal gap at the right end
set reference [item [npn $driver_ref_nx] xdriver_qref C ib_driver B ib_driver E vss]
set feed [item [rppd {*}$driver_feed] xdriver_rfeed R1 ib_driver R2 vb_driver]
set width $device_gap
foreach entry [list $reference $feed] {
    lassign [keep_of $entry] k1 k2 k3 k4
    set width [expr {$width + $k3 - $k1}]
}
set items [list [item [tap p down] v_tap1 T vss] $reference $feed]
for {set k $driver_count} {$k >= 1} {incr k -1} {
    lappend items [item [npn $driver_nx] xdriver_qp$k C drv_out_p B drv_in_p E vss]
}
lappend items [item [cmim $driver_neutral_side flip] xdriver_cnp C1 drv_in_p C2 drv_out_n] \
    [item [tap p down] v_tap3 T vss] \
    [item [rppd {*}$driver_shunt down] xdriver_rsh mirror R1 drv_in_p R2 drv_in_n] \
    [item [tap p down] v_tap4 T vss] \
    [item [cmim $driver_neutral_side flip] xdriver_cnn mirror C1 drv_in_n C2 drv_out_p]
for {set k 1} {$k <= $driver_count} {incr k} {
    lappend items [item [npn $driver_nx] xdriver_qn$k mirror C drv_out_n B drv_in_n E vss]
}
lappend items [item [tap p up] v_tap5 T vss] [gap $width] [item [tap p up] v_tap2 T vss]
row $items

set ports {drv_in_p drv_in_n vb_driver drv_out_p drv_out_n pa_in_p pa_in_n vb_out pa_out_p pa_out_n
    code0 code1 code2 code3 code4 adaptive_en vcc vss}
build pa60_core $ports
select top cell
puts "pa60_core [box values]"
save pa60_core
gds write pa60_core.gds
quit -noprompt
