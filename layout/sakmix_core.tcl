# every device size comes from the schematic in SAKMIX_SPICE, so a new size needs a rerun, not an edit

set spice_file $env(SAKMIX_SPICE)
set gds_file $env(SAKMIX_GDS)

# schematic sizes

proc read_subckts {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set cells [dict create]
    set cell ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
            dict set cells $cell [dict create]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp -nocase {^(x\S+)\s+(.*)$} $line -> name rest]} {
            set nets {}
            set params [dict create]
            foreach word $rest {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set params [string tolower $key] [spice_um $value]
                } else {
                    lappend nets $word
                }
            }
            set model [lindex $nets end]
            dict set cells $cell [string toupper $name] [dict create nets [lrange $nets 0 end-1] model $model params $params]
        }
    }
    return $cells
}

# lengths in um, areas in um2, counts as they are
proc spice_um {value} {
    if {[regexp -nocase {^([-0-9.e+]+)(u|n|p)?$} $value -> number unit]} {
        switch -nocase -- $unit {
            u {return $number}
            n {return [expr {$number * 1e-3}]}
            p {return [expr {$number * 1e-6}]}
        }
        if {$number != 0 && abs($number) < 1e-3} {
            return [expr {$number * 1e6}]
        }
        return $number
    }
    return $value
}

set cells [read_subckts $spice_file]
set core [dict get $cells sakmix_core]
set slice [dict get $cells sakmix_core_slice]

proc size {cell name key} {
    return [dict get $cell $name params $key]
}

# drawing primitives in um; side flips y for the mirrored n path

set side 1

proc snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$::side * $y1}]
    set y2 [expr {$::side * $y2}]
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

set metals {metal1 metal2 metal3 metal4 metal5 metal6}

proc via {lower x1 y1 x2 y2} {
    set upper [expr {$lower + 1}]
    rect [lindex $::metals [expr {$lower - 1}]] $x1 $y1 $x2 $y2
    rect [lindex $::metals [expr {$upper - 1}]] $x1 $y1 $x2 $y2
    if {$lower == 5} {
        set inset 0.1
    } else {
        set inset 0.06
    }
    rect via$lower [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

proc stack {lower upper x1 y1 x2 y2} {
    for {set level $lower} {$level < $upper} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
    if {$upper == 6} {
        # topvia1 needs 0.42 of topmetal1 around its cuts
        rect metal6 [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}]
    }
}

proc label_net {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# device cells from the kit's generators

proc device_cell {model params} {
    set name "${model}_[string map {. p - m { } _} [join $params _]]"
    if {[cellname list exists $name] eq 0} {
        load $name
        box values 0 0 0 0
        sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] $params]
        load sakmix_core
    }
    return $name
}

proc place {cell x y} {
    box values 0 0 0 0
    set y [snap [expr {$::side * $y}]]
    getcell $cell child 0 0 parent [snap $x]um ${y}um
}

proc mos_geometry {name cell} {
    set w [size $cell $name w]
    set ng [size $cell $name ng]
    set l [size $cell $name l]
    set finger [expr {$w / $ng}]
    set pitch [expr {$l + 0.38}]
    return [dict create finger $finger nf $ng l $l pitch $pitch \
        halfwidth [expr {$ng * $pitch / 2.0 + 0.15}] halfheight [expr {$finger / 2.0 + 0.37}]]
}

proc mos_cell {name cell model} {
    set g [mos_geometry $name $cell]
    return [device_cell $model [list w [dict get $g finger] l [dict get $g l] nf [dict get $g nf] conn_gates 1 viasrc 0 viadrn 0]]
}

# nmos centred at (x, y) with two metal3 straps, returning their x range; upper names the strips under the upper strap.
# Each strip carries metal2 only under its own strap, because full-height strips doubled the drain to source coupling.
set strap_gap 0.8

proc mos {name cell x y upper} {
    set g [mos_geometry $name $cell]
    place [mos_cell $name $cell sg13_lv_nmos] $x $y
    set nf [dict get $g nf]
    set pitch [dict get $g pitch]
    set reach [expr {[dict get $g finger] / 2.0 - 0.135}]
    set gap $::strap_gap
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set odd [expr {$k % 2}]
        if {($odd && $upper eq "odd") || (!$odd && $upper eq "even")} {
            set low [expr {$y + $gap}]
            set high [expr {$y + $reach}]
        } else {
            set low [expr {$y - $reach}]
            set high [expr {$y - $gap}]
        }
        # at least 0.75 um of strip keeps the metal2 area legal
        if {$low > $y} {
            rect metal2 [expr {$strip - 0.1}] [expr {min($low, $high - 0.75)}] [expr {$strip + 0.1}] $high
        } else {
            rect metal2 [expr {$strip - 0.1}] $low [expr {$strip + 0.1}] [expr {max($high, $low + 0.75)}]
        }
        foreach cut {via1 via2} {
            rect $cut [expr {$strip - 0.1}] [expr {$low + 0.06}] [expr {$strip + 0.1}] [expr {$high - 0.06}]
        }
    }
    # a lone gate pad is below the metal2 area rule, so it gets a patch on both ends
    if {$nf == 1} {
        set edge [expr {[dict get $g finger] / 2.0}]
        foreach sign {1 -1} {
            rect metal2 [expr {$x - 0.36}] [expr {$y + $sign * ($edge + 0.115)}] [expr {$x + 0.36}] [expr {$y + $sign * ($edge + 0.5)}]
        }
    }
    set left [expr {$x - $nf * $pitch / 2.0 - 0.16}]
    set right [expr {$x + $nf * $pitch / 2.0 + 0.16}]
    rect metal3 $left [expr {$y + $gap}] $right [expr {$y + $reach}]
    rect metal3 $left [expr {$y - $reach}] $right [expr {$y - $gap}]
    return [list $left $right]
}

# metal4 from a device strap to a horizontal metal3 line, with via3 at both ends
proc strap_to_line {x1 x2 y strap reach line_low line_high} {
    if {$strap eq "upper"} {
        set from_low [expr {$y + $::strap_gap}]
        set from_high [expr {$y + $reach}]
    } else {
        set from_low [expr {$y - $reach}]
        set from_high [expr {$y - $::strap_gap}]
    }
    rect metal4 $x1 [expr {min($from_low, $line_low)}] $x2 [expr {max($from_high, $line_high)}]
    via 3 $x1 $from_low $x2 $from_high
    via 3 $x1 $line_low $x2 $line_high
}

# metal2 from a gate bar to a control line, with via2 on the line
proc gate_to_line {x y finger gate_side line_low line_high {nf 2}} {
    set line_mid [expr {($line_low + $line_high) / 2.0}]
    if {$gate_side eq "upper"} {
        set bar [expr {$y + $finger / 2.0 + 0.2}]
    } else {
        set bar [expr {$y - $finger / 2.0 - 0.2}]
    }
    # wide enough to swallow the gate contacts' metal2 on both sides of the centre; with an odd
    # finger count a contact sits on the centre, and the next ones must be swallowed whole
    if {$nf % 2} {
        set half 0.61
    } else {
        set half 0.36
    }
    if {$line_mid > $bar} {
        rect metal2 [expr {$x - $half}] $bar [expr {$x + $half}] [expr {$line_mid + 0.16}]
    } else {
        rect metal2 [expr {$x - $half}] [expr {$line_mid - 0.16}] [expr {$x + $half}] $bar
    }
    via 2 [expr {$x - 0.3}] [expr {$line_mid - 0.16}] [expr {$x + 0.3}] [expr {$line_mid + 0.16}]
}

# tap diffusion with its contacts 0.07 inside, which Magic's contact grid does not keep by itself
proc tap_strip {type x1 y1 x2 y2} {
    rect ${type}diff $x1 $y1 $x2 $y2
    rect ${type}diffcont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

proc ptap_strip {x1 y1 x2 y2} {
    tap_strip ptap $x1 $y1 $x2 $y2
}

proc cap_cell {name cell} {
    return [device_cell cap_cmim [list w [size $cell $name w] l [size $cell $name l]]]
}

# bottom plate reaches 0.6 past the mim, the top plate contact 0.2 inside it
proc plate_half {name cell axis} {
    return [expr {[size $cell $name $axis] / 2.0 + 0.6}]
}

# floorplan

load sakmix_core
box values 0 0 0 0

set gap 2.0
set tab_zone 5.0
set cr_width [expr {2 * [plate_half XC1 $slice w]}]
set cr_height [expr {2 * [plate_half XC1 $slice l]}]
set ch_width [expr {2 * [plate_half XCHP1 $core w]}]
set ch_height [expr {2 * [plate_half XCHP1 $core l]}]
set dc_width [expr {2 * [plate_half XCVCM1 $core w]}]
set dc_height [expr {2 * [plate_half XCVCM1 $core l]}]
set rd_width [expr {2 * [plate_half XCRD1 $core w]}]
set rd_height [expr {2 * [plate_half XCRD1 $core l]}]

# switches of one segment, left to right, each a device or a landing (a metal4 drop from a link line to the
# bottom plate) with its plate and line. A capacitor fills two columns of both rows: segments 1 and 4 above,
# 2 and 3 below. The heavier middle nodes 2 and 3 cross the bus zone within one column, where a link ends beside
# its landing, and only node 1 runs along the bank to the next column.
set segments {
    1 {XRD1 t link1  XRST1 t vcm  XINT1 t y  XBPV1 b vcm  XRD0 b vrd}
    2 {XRD2 t link2  XRST2 t vcm  XINT2 t y  XBPV2 b vcm  land b link1}
    3 {land b link2  XBPV3 b vcm  XINT3 t y  XRST3 t vcm  XRD3 t link3}
    4 {land b link3  XBPV4 b vcm  XINT4 t y  XRST4 t vcm  XRD4 t bus}
}
set device_gap 1.5
set link_width 1.0

proc item_width {name} {
    if {$name eq "land"} {
        return $::link_width
    }
    return [expr {2 * [dict get [mos_geometry $name $::slice] halfwidth]}]
}

proc group_width {segment} {
    set total 0
    foreach {name plate net} [dict get $::segments $segment] {
        set total [expr {$total + [item_width $name] + $::device_gap}]
    }
    return [expr {$total - $::device_gap}]
}

# the lower group is left-aligned in its column and the upper group right-aligned, so their metal4 runs never share x
set column_pitch [expr {$cr_width + $gap}]
foreach {lower upper} {2 1 3 4} {
    if {[group_width $lower] + [group_width $upper] + 2.0 + 2 * $device_gap > $cr_width} {
        error "segments $lower and $upper do not fit beside each other under one plate"
    }
}
set end_width [expr {max($ch_width, $dc_width)}]

set row_finger 0
dict for {segment items} $segments {
    foreach {name plate net} $items {
        if {$name ne "land"} {
            set row_finger [expr {max($row_finger, [dict get [mos_geometry $name $slice] finger])}]
        }
    }
}
set row_half [expr {$row_finger / 2.0 + 0.4}]

# metal3 lines between the two device rows, from the lower row up: name width space-below.
# vss parts the links from the controls and shield parts the read lines from the bus, so that no control edge
# reaches a middle node or the bus of one capacitor more than another's
# controls are grouped by capacitor, so that bpv k, which falls just before adc_clk, runs between int k and rst k.
# grouped by function, it pulled a low control of the capacitor being read below vss through 85 fF, and that
# line's recovery lifted the stack after the edge
set bus_lines {
    y 3.0 0.6  vcm 3.0 0.6  vrd 1.0 0.6
    link1 0.5 0.6  link2 0.5 0.5  link3 0.5 0.5  vss 1.0 0.6
    int0 0.5 0.6  bpv0 0.5 0.5  rst0 0.5 0.5  rd0 0.5 0.5
    int1 0.5 0.5  bpv1 0.5 0.5  rst1 0.5 0.5  rd1 0.5 0.5
    int2 0.5 0.5  bpv2 0.5 0.5  rst2 0.5 0.5  rd2 0.5 0.5
    int3 0.5 0.5  bpv3 0.5 0.5  rst3 0.5 0.5  rd3 0.5 0.5
    shield 0.5 0.8  bus 0.5 1.2
}

# centre row: lo switches on the centre line, vrd decoupling and the return divider
set lo_half [expr {2 * [dict get [mos_geometry XLOP $core] halfheight] + 1.8}]
set clr_half [plate_half XCLR $core w]
set res_l [size $core XRRT l]
set centre_half [expr {max($rd_height / 2.0, $res_l + 4.0, $lo_half + 2.0, $clr_half + 2.0) + 1.5}]
set r1_top [expr {$centre_half + 1.5 + max($ch_height, $cr_height)}]
set lower_tap [expr {$r1_top + $tab_zone + 0.3}]
set lower_row [expr {$lower_tap + 0.5 + 1.0 + $row_half}]
set bus_start [expr {$lower_row + $row_half + 1.0}]

set lines [dict create]
set at $bus_start
foreach {name width space} $bus_lines {
    set at [expr {$at + $space}]
    dict set lines $name [list $at [expr {$at + $width}]]
    set at [expr {$at + $width}]
}
set bus_end [expr {$at + 1.0}]
set upper_row [expr {$bus_end + $row_half}]
set upper_tap [expr {$upper_row + $row_half + 1.0}]
set upper_tab [expr {$upper_tap + 0.5 + 0.3 + $tab_zone}]

set bank_left [expr {$end_width + $gap}]
proc column_left {c} {
    return [expr {$::bank_left + $c * $::column_pitch}]
}
# both end columns stand one gap from the bank, so that every half sees the same neighbour
set right_end [expr {[column_left 7] + $cr_width + $gap}]
set channel_left [expr {$right_end + $end_width + 3.0}]

proc line_low {name} {return [lindex [dict get $::lines $name] 0]}
proc line_high {name} {return [lindex [dict get $::lines $name] 1]}

# channel of vertical metal4 lines joining both paths' controls and supplies
# vrd stands between the two quiet supplies, since int0 beside it pulled vrd by 2 mV on each of its edges
set channel_lines {vss 3.0 vrd 1.5 vcm 3.0 int0 0.6 bpv0 0.6 rst0 0.6 rd0 0.6 int1 0.6 bpv1 0.6 rst1 0.6 rd1 0.6
    int2 0.6 bpv2 0.6 rst2 0.6 rd2 0.6 int3 0.6 bpv3 0.6 rst3 0.6 rd3 0.6}
set channel [dict create]
set at $channel_left
foreach {name width} $channel_lines {
    dict set channel $name [list $at [expr {$at + $width}]]
    set at [expr {$at + $width + 0.8}]
}
proc channel_x {name} {return [dict get $::channel $name]}

# a metal3 line of the bus zone running into the channel
proc line_to_channel {name x_from} {
    lassign [channel_x $name] x1 x2
    rect metal3 $x_from [line_low $name] $x2 [line_high $name]
    via 3 $x1 [line_low $name] $x2 [line_high $name]
}

# top plate tab: topmetal1 from inside the plate to a metal5 island with topvia1, then via4 to metal4
# edge is the plate's edge on the tab side, dir +1 when the tab goes up
proc top_tab {x1 x2 edge dir} {
    set island_near [expr {$edge + $dir * 1.6}]
    set island_far [expr {$edge + $dir * 3.8}]
    rect metal6 $x1 [expr {$edge - $dir * 3.0}] $x2 [expr {$island_far + $dir * 0.6}]
    stack 4 6 [expr {$x1 + 0.5}] $island_near [expr {$x2 - 0.5}] $island_far
    return [list [expr {min($island_near, $island_far)}] [expr {max($island_near, $island_far)}]]
}

# bottom plate tab: metal5 out of the plate, via4 to metal4
proc bottom_tab {x1 x2 edge dir} {
    set near [expr {$edge + $dir * 1.2}]
    set far [expr {$edge + $dir * 3.8}]
    rect metal5 $x1 [expr {$edge - $dir * 0.5}] $x2 $far
    via 4 $x1 $near $x2 $far
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

# metal4 run between two y ranges at one x range
proc m4_run {x1 x2 range1 range2} {
    rect metal4 $x1 [expr {min([lindex $range1 0], [lindex $range2 0])}] $x2 [expr {max([lindex $range1 1], [lindex $range2 1])}]
}

# x ranges of the end column's four tabs (y, vss below, vcm, vss above), from its bank-side edge outwards
proc end_slots {edge dir} {
    set slots {}
    foreach start {4.0 14.0 24.0 34.0} width {6.0 4.0 6.0 4.0} {
        set a [expr {$edge + $dir * $start}]
        set b [expr {$edge + $dir * ($start + $width)}]
        lappend slots [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }
    return $slots
}

# one path: side 1 draws the p path above the centre line, side -1 its mirror image

proc draw_path {suffix} {
    global slice core row_half lower_row upper_row upper_tab lower_tap upper_tap r1_top cr_width cr_height ch_width
    global ch_height dc_width dc_height end_width right_end device_gap link_width

    set y_net y$suffix
    set slice_names {}
    foreach k {0 1 2 3} {
        lappend slice_names XS${k}[string toupper $suffix]
    }

    # end columns: history capacitors below the switches, vcm decoupling above
    if {$suffix eq "p"} {
        set history {XCHP1 XCHP2}
        set decoupling {XCVCM1 XCVCM2}
    } else {
        set history {XCHN1 XCHN2}
        set decoupling {XCVCM3 XCVCM4}
    }
    foreach which {0 1} {
        set ch [lindex $history $which]
        set dc [lindex $decoupling $which]
        if {$which == 0} {
            set left [expr {$end_width - $ch_width}]
            set dc_left [expr {$end_width - $dc_width}]
        } else {
            set left $right_end
            set dc_left $right_end
        }
        place [cap_cell $ch $core] [expr {$left + $ch_width / 2.0}] [expr {$r1_top - $ch_height / 2.0}]
        place [cap_cell $dc $core] [expr {$dc_left + $dc_width / 2.0}] [expr {$upper_tab + $dc_height / 2.0}]

        # tabs in four slots counted from the bank side, so that no two runs share an x range
        if {$which == 0} {
            set slots [end_slots $end_width -1]
        } else {
            set slots [end_slots $right_end 1]
        }
        lassign [lindex $slots 0] x1 x2
        set island [top_tab $x1 $x2 $r1_top 1]
        m4_run [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $island [list [line_low y] [line_high y]]
        via 3 [expr {$x1 + 0.5}] [line_low y] [expr {$x2 - 0.5}] [line_high y]
        lassign [lindex $slots 1] x1 x2
        set tab [bottom_tab $x1 $x2 $r1_top 1]
        m4_run $x1 $x2 $tab [list [line_low vss] [line_high vss]]
        via 3 $x1 [line_low vss] $x2 [line_high vss]
        lassign [lindex $slots 2] x1 x2
        set island [top_tab $x1 $x2 $upper_tab -1]
        m4_run [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $island [list [line_low vcm] [line_high vcm]]
        via 3 [expr {$x1 + 0.5}] [line_low vcm] [expr {$x2 - 0.5}] [line_high vcm]
        lassign [lindex $slots 3] x1 x2
        set tab [bottom_tab $x1 $x2 $upper_tab -1]
        m4_run $x1 $x2 $tab [list [line_low vss] [line_high vss]]
        via 3 $x1 [line_low vss] $x2 [line_high vss]
    }

    # rotating capacitors: capacitor k in columns 2k and 2k+1 of both paths, so that the n path mirrors the p path
    # and an edge that couples into one half of a differential sample couples alike into the other.
    # Every capacitor is the same drawing moved along the bank, so its middle nodes see the same wiring.
    set bus_x {}
    set link_x [dict create]
    foreach c {0 1 2 3 4 5 6 7} {
        set left [column_left $c]
        set block [expr {$c / 2}]
        set k $block
        set centre_x [expr {$left + $cr_width / 2.0}]
        if {$c % 2 == 0} {
            set pair {2 1}
        } else {
            set pair {3 4}
        }
        foreach segment $pair row {lower upper} {
            if {$row eq "lower"} {
                set row_y $lower_row
                set parity even
                set line_side upper
                set edge $r1_top
                set dir 1
                set x [expr {$left + 1.0}]
                place [cap_cell XC$segment $slice] $centre_x [expr {$r1_top - $cr_height / 2.0}]
            } else {
                set row_y $upper_row
                set parity odd
                set line_side lower
                set edge $upper_tab
                set dir -1
                set x [expr {$left + $cr_width - 1.0 - [group_width $segment]}]
                place [cap_cell XC$segment $slice] $centre_x [expr {$upper_tab + $cr_height / 2.0}]
            }
            set plate_bottom {}
            set plate_top {}
            set landing {}
            foreach {name plate net} [dict get $::segments $segment] {
                set width [item_width $name]
                if {$name eq "land"} {
                    set landing [list $x [expr {$x + $width}] $net]
                    lappend plate_bottom $x [expr {$x + $width}] 0
                    dict lappend link_x $net.$block $x [expr {$x + $width}]
                    set x [expr {$x + $width + $device_gap}]
                    continue
                }
                set g [mos_geometry $name $slice]
                set x [expr {$x + $width / 2.0}]
                lassign [mos $name $slice $x $row_y $parity] x1 x2
                set reach [expr {[dict get $g finger] / 2.0 - 0.135}]
                switch -glob $name {
                    XRD* {set gate rd$k}
                    XBPV* {set gate bpv$k}
                    XINT* {set gate int$k}
                    XRST* {set gate rst$k}
                }
                if {$plate eq "b"} {
                    lappend plate_bottom $x1 $x2 $reach
                } else {
                    lappend plate_top $x1 $x2 $reach
                }
                strap_to_line $x1 $x2 $row_y $line_side $reach [line_low $net] [line_high $net]
                gate_to_line $x $row_y [dict get $g finger] $line_side [line_low $gate] [line_high $gate] [dict get $g nf]
                if {$net eq "bus"} {
                    lappend bus_x $x1 $x2
                } elseif {[string match link* $net]} {
                    dict lappend link_x $net.$block $x1 $x2
                }
                set x [expr {$x + $width / 2.0 + $device_gap}]
            }

            # plate tabs on the cap edge that faces the row
            set xa [lindex $plate_bottom 0]
            set xb [lindex $plate_bottom end-1]
            set tab [bottom_tab [expr {$xa - 0.3}] [expr {$xb + 0.3}] $edge $dir]
            foreach {x1 x2 reach} $plate_bottom {
                if {$reach == 0} {
                    continue
                }
                set strap [list [expr {$row_y - $dir * $reach}] [expr {$row_y - $dir * $::strap_gap}]]
                set strap [lsort -real $strap]
                m4_run $x1 $x2 $tab $strap
                via 3 $x1 [lindex $strap 0] $x2 [lindex $strap 1]
            }
            if {[llength $landing] > 0} {
                lassign $landing x1 x2 net
                m4_run $x1 $x2 $tab [list [line_low $net] [line_high $net]]
                via 3 $x1 [line_low $net] $x2 [line_high $net]
            }
            set xa [lindex $plate_top 0]
            set xb [lindex $plate_top end-1]
            set island [top_tab [expr {$xa - 0.5}] [expr {$xb + 0.5}] $edge $dir]
            foreach {x1 x2 reach} $plate_top {
                set strap [lsort -real [list [expr {$row_y - $dir * $reach}] [expr {$row_y - $dir * $::strap_gap}]]]
                m4_run $x1 $x2 $island $strap
                via 3 $x1 [lindex $strap 0] $x2 [lindex $strap 1]
            }
        }
    }

    # middle-node links along the bus zone, one a capacitor on each of the three link lines
    dict for {key xs} $link_x {
        set net [lindex [split $key .] 0]
        rect metal3 [tcl::mathfunc::min {*}$xs] [line_low $net] [tcl::mathfunc::max {*}$xs] [line_high $net]
    }

    # lines of the bus zone
    set y_left [lindex [end_slots $end_width -1] 0 0]
    rect metal3 $y_left [line_low y] [lindex [end_slots $right_end 1] 0 1] [line_high y]
    foreach name {vcm vss} {
        line_to_channel $name [lindex [end_slots $end_width -1] end 0]
    }
    foreach name {vrd int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rst0 rst1 rst2 rst3 rd0 rd1 rd2 rd3} {
        line_to_channel $name [expr {[column_left 0] + 0.5}]
    }
    # rd3 beside the bus lifted capacitor 3's reads by 8 mV before the shield
    lassign [channel_x vss] v1 v2
    rect metal3 [expr {[column_left 0] + 0.5}] [line_low shield] $v2 [line_high shield]
    via 3 $v1 [line_low shield] $v2 [line_high shield]

    # the bus spans the bank, so that every capacitor's upper switches and landings cross it alike
    set bus_left [expr {min([column_left 0] + 0.5, [tcl::mathfunc::min {*}$bus_x])}]
    set bus_right [expr {max([column_left 7] + $cr_width - 0.5, [tcl::mathfunc::max {*}$bus_x])}]
    if {$suffix eq "p"} {
        set port 21
    } else {
        set port 22
    }
    rect metal3 $bus_left [line_low bus] $bus_right [line_high bus]
    label_net read_$suffix metal3 [expr {$bus_right - 0.5}] [line_low bus] $bus_right [line_high bus] $port
    set mid [expr {([line_low y] + [line_high y]) / 2.0}]
    label_net $y_net metal3 [expr {$y_left + 1.0}] [expr {$mid - 0.5}] [expr {$y_left + 2.0}] [expr {$mid + 0.5}]

    # substrate ties along both device rows, joined to vss in the channel
    lassign [channel_x vss] v1 v2
    foreach tap [list $lower_tap [expr {$upper_tap}]] {
        ptap_strip [expr {[column_left 0] - 0.5}] $tap [expr {$v2 - 0.2}] [expr {$tap + 0.36}]
        stack 1 4 $v1 [expr {$tap - 0.1}] $v2 [expr {$tap + 0.46}]
    }
}

foreach {suffix sign} {p 1 n -1} {
    set side $sign
    draw_path $suffix
}
set side 1

# channel verticals and their ports
set port_numbers {int0 4 int1 5 int2 6 int3 7 bpv0 8 bpv1 9 bpv2 10 bpv3 11 rd0 12 rd1 13 rd2 14 rd3 15
    rst0 16 rst1 17 rst2 18 rst3 19 vcm 20 vss 25}
foreach {name width} $channel_lines {
    lassign [channel_x $name] x1 x2
    set reach [line_high $name]
    if {$name eq "vss"} {
        set reach [expr {$upper_tap + 0.5}]
    }
    rect metal4 $x1 [expr {-$reach}] $x2 $reach
    if {[dict exists $port_numbers $name]} {
        label_net $name metal4 $x1 -0.5 $x2 0.5 [dict get $port_numbers $name]
    }
}
lassign [channel_x vrd] x1 x2
label_net vrd metal4 $x1 -0.5 $x2 0.5

# lo switches on the centre line, x' between their drains
set lo [mos_geometry XLOP $core]
set lo_x [expr {1.5 + 0.4 + [dict get $lo halfwidth] + 0.4}]
set lo_y [expr {[dict get $lo halfheight] + 0.4}]
set lo_reach [expr {[dict get $lo finger] / 2.0 - 0.135}]
set ch_bottom [expr {$r1_top - $ch_height}]
foreach {sign name gate_port} {1 XLOP 2 -1 XLON 3} {
    set side $sign
    lassign [mos $name $core $lo_x $lo_y even] x1 x2
    set lo_right $x2
    # source to the history capacitor above, through its top plate
    set island [top_tab [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] $ch_bottom -1]
    m4_run $x1 $x2 $island [list [expr {$lo_y + $strap_gap}] [expr {$lo_y + $lo_reach}]]
    via 3 $x1 [expr {$lo_y + $strap_gap}] $x2 [expr {$lo_y + $lo_reach}]
    # gate to the cell's left edge
    set bar [expr {$lo_y + [dict get $lo finger] / 2.0 + 0.115}]
    set first_strip [expr {$lo_x - [dict get $lo nf] * [dict get $lo pitch] / 2.0}]
    rect metal2 0 $bar [expr {2 * $lo_x - $first_strip}] [expr {$bar + 0.21}]
    label_net [string tolower [string range $name 1 end]] metal2 0 $bar 1.2 [expr {$bar + 0.5}] $gate_port
}
set side 1
# x' joins the two drain straps through a narrow metal3 bridge over the gate bars
set xp_top [expr {$lo_y - $strap_gap}]
rect metal3 [expr {$lo_right - 1.0}] [expr {-$xp_top}] $lo_right $xp_top
label_net xp metal3 [expr {$lo_right - 1.0}] -0.5 $lo_right 0.5 1

# leak-match capacitor, top plate on x'
set island_left [expr {$lo_right - 0.2}]
set island_right [expr {$island_left + 1.8}]
rect metal3 $lo_right -0.5 $island_right 0.5
stack 3 6 $island_left -1.0 $island_right 1.0
set clr_left [expr {$island_right + 0.9}]
set clr_x [expr {$clr_left + $clr_half}]
place [cap_cell XCLR $core] $clr_x 0
rect metal6 [expr {$island_left - 0.35}] -1.35 [expr {$clr_left + 1.6}] 1.35

# leak-match switch, drain on the bottom plate
set mlr [mos_geometry XMLR $core]
set mlr_reach [expr {[dict get $mlr finger] / 2.0 - 0.135}]
set clr_right [expr {$clr_x + $clr_half}]
# the bottom plate reaches over the switch's drain strap and drops straight onto it
set mlr_x [expr {$clr_right + 0.8 + [dict get $mlr halfwidth]}]
lassign [mos XMLR $core $mlr_x 0 odd] x1 x2
rect metal5 [expr {$clr_right - 0.5}] 0 [expr {$x2 + 0.1}] [expr {$mlr_reach + 0.1}]
via 4 $x1 $strap_gap $x2 $mlr_reach
via 3 $x1 $strap_gap $x2 $mlr_reach

# vss line along the centre row
set vss_y [expr {2.0 - $centre_half}]
set centre_vss [list [expr {$vss_y - 0.5}] [expr {$vss_y + 0.5}]]
lassign [channel_x vss] v1 v2
rect metal3 0.4 [lindex $centre_vss 0] $v2 [lindex $centre_vss 1]
via 3 $v1 [lindex $centre_vss 0] $v2 [lindex $centre_vss 1]
m4_run $x1 $x2 [list [expr {-$mlr_reach}] [expr {-$strap_gap}]] $centre_vss
via 3 $x1 [expr {-$mlr_reach}] $x2 [expr {-$strap_gap}]
via 3 $x1 [lindex $centre_vss 0] $x2 [lindex $centre_vss 1]

# range inverter: nmos below, pmos above in its own well
set inv_x [expr {$mlr_x + [dict get $mlr halfwidth] + 3.0}]
set rn [mos_geometry XMRN $core]
set rp [mos_geometry XMRP $core]
set rn_y -1.6
set rp_y [expr {[dict get $rp finger] / 2.0 + 1.5}]
# one gate contact each, facing the other device; sources and drains stay on metal1
foreach {name model y top bottom} [list XMRN sg13_lv_nmos $rn_y 1 0 XMRP sg13_lv_pmos $rp_y 0 1] {
    set g [mos_geometry $name $core]
    place [device_cell $model [list w [dict get $g finger] l [dict get $g l] nf 1 topc $top botc $bottom viasrc 0 viadrn 0]] $inv_x $y
}
set strip [expr {[dict get $rn pitch] / 2.0}]
set rn_pad [expr {$rn_y + [dict get $rn finger] / 2.0 + 0.115}]
set rp_pad [expr {$rp_y - [dict get $rp finger] / 2.0 - 0.115}]
set mlr_bar [expr {[dict get $mlr finger] / 2.0 + 0.115}]
# input between the facing gate pads
rect metal2 [expr {$inv_x - 0.15}] $rn_pad [expr {$inv_x + 0.15}] $rp_pad
label_net range_hi metal2 [expr {$inv_x - 0.15}] [expr {$rn_pad + 0.3}] [expr {$inv_x + 0.15}] [expr {$rn_pad + 0.6}] 23
set out_x [expr {$inv_x - $strip - 1.0}]
set rail_x [expr {$inv_x + $strip + 0.6}]
foreach {y finger} [list $rn_y [dict get $rn finger] $rp_y [dict get $rp finger]] {
    set half [expr {max($finger / 2.0 - 0.17, 0.08)}]
    rect metal1 $out_x [expr {$y - $half}] [expr {$inv_x - $strip + 0.08}] [expr {$y + $half}]
    via 1 $out_x [expr {$y - 0.2}] [expr {$out_x + 0.4}] [expr {$y + 0.2}]
    rect metal1 [expr {$inv_x + $strip - 0.08}] [expr {$y - $half}] [expr {$rail_x + 0.4}] [expr {$y + $half}]
    via 1 $rail_x [expr {$y - 0.2}] [expr {$rail_x + 0.4}] [expr {$y + 0.2}]
}
# output to the leak-match switch gate
rect metal2 $out_x [expr {$rn_y - 0.2}] [expr {$out_x + 0.4}] [expr {$mlr_bar + 0.21}]
rect metal2 [expr {$mlr_x - 0.3}] $mlr_bar [expr {$out_x + 0.4}] [expr {$mlr_bar + 0.21}]
# sources to vss and vdd
rect metal2 $rail_x [lindex $centre_vss 0] [expr {$rail_x + 0.4}] [expr {$rn_y + 0.2}]
via 2 $rail_x [lindex $centre_vss 0] [expr {$rail_x + 0.4}] [lindex $centre_vss 1]
set ntap_y [expr {$rp_y + [dict get $rp halfheight] + 0.6}]
tap_strip ntap [expr {$inv_x - 0.6}] $ntap_y [expr {$rail_x + 0.4}] [expr {$ntap_y + 0.36}]
rect nwell [expr {$inv_x - 1.6}] [expr {$rp_y - [dict get $rp halfheight] + 0.1}] [expr {$rail_x + 1.0}] [expr {$ntap_y + 0.8}]
rect metal2 $rail_x [expr {$rp_y - 0.2}] [expr {$rail_x + 0.4}] [expr {$ntap_y + 1.2}]
via 1 $rail_x [expr {$ntap_y - 0.05}] [expr {$rail_x + 0.4}] [expr {$ntap_y + 0.41}]
label_net vdd metal2 $rail_x [expr {$ntap_y + 0.5}] [expr {$rail_x + 0.4}] [expr {$ntap_y + 1.2}] 24

# substrate ties around the lo switches and the leak-match switch
set tap_y [expr {$lo_y + [dict get $lo halfheight] + 0.8}]
set tap_right [expr {$rail_x + 1.2}]
foreach sign {1 -1} {
    set side $sign
    ptap_strip 0.4 $tap_y [expr {$sign > 0 ? $lo_right + 0.5 : $tap_right}] [expr {$tap_y + 0.36}]
}
set side 1
ptap_strip 0.4 [expr {-$tap_y - 0.36}] 0.76 [expr {$tap_y + 0.36}]
via 1 $rail_x [expr {-$tap_y - 0.36}] [expr {$rail_x + 0.4}] [expr {-$tap_y}]

# stack return divider and its decoupling, beside the channel
set rd_right [expr {$right_end + $end_width}]
place [cap_cell XCRD1 $core] [expr {$rd_right - $rd_width / 2.0}] 0
place [cap_cell XCRD2 $core] [expr {$rd_right - $rd_width * 1.5 - $gap}] 0
set rd_left [expr {$rd_right - 2 * $rd_width - $gap}]
# top plates to vrd through a topmetal1 strap
lassign [channel_x vrd] x1 x2
rect metal6 [expr {$rd_left + 4.0}] -2.0 [expr {$x2 + 0.35}] 2.0
stack 4 6 $x1 -1.0 $x2 1.0
# bottom plates to vss
lassign [channel_x vss] v1 v2
rect metal5 [expr {$rd_left + 1.0}] 4.0 $v2 8.0
via 4 $v1 4.3 $v2 7.7
rect metal4 $v1 4.0 $v2 8.0

set res_x [expr {$rd_left - 6.0}]
set res_y [expr {$res_l / 2.0 + 1.5}]
place [device_cell rppd [list w [size $core XRRT w] l $res_l bar 0 guard 0]] $res_x $res_y
place [device_cell rppd [list w [size $core XRRB w] l $res_l bar 0 guard 0]] $res_x [expr {-$res_y}]
set head [expr {$res_l / 2.0 + 0.24}]
# upper resistor from vcm down to vrd, lower from vrd down to vss
set vcm_line [list [expr {$res_y + $head + 1.0}] [expr {$res_y + $head + 2.0}]]
rect metal2 [expr {$res_x - 0.4}] [expr {$res_y + $head - 0.2}] [expr {$res_x + 0.4}] [lindex $vcm_line 1]
via 2 [expr {$res_x - 0.4}] [lindex $vcm_line 0] [expr {$res_x + 0.4}] [lindex $vcm_line 1]
lassign [channel_x vcm] c1 c2
rect metal3 [expr {$res_x - 0.4}] [lindex $vcm_line 0] $c2 [lindex $vcm_line 1]
via 3 $c1 [lindex $vcm_line 0] $c2 [lindex $vcm_line 1]
rect metal2 [expr {$res_x - 0.4}] [expr {-$res_y + $head - 0.2}] [expr {$res_x + 0.4}] [expr {$res_y - $head + 0.2}]
via 2 [expr {$res_x - 0.4}] -0.5 [expr {$res_x + 0.4}] 0.5
rect metal3 [expr {$res_x - 0.4}] -0.5 $x2 0.5
via 3 $x1 -0.5 $x2 0.5
rect metal2 [expr {$res_x - 0.4}] [lindex $centre_vss 0] [expr {$res_x + 0.4}] [expr {-$res_y - $head + 0.2}]
via 2 [expr {$res_x - 0.4}] [lindex $centre_vss 0] [expr {$res_x + 0.4}] [lindex $centre_vss 1]

select top cell
puts "sakmix_core [box values]"
gds write $gds_file
quit -noprompt
