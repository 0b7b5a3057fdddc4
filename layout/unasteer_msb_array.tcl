# unasteer MSB array, drawn from the kit's device generators; run from the folder that receives it:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc unasteer_msb_array.tcl

# device sizes, as in the schematic (total width, length, fingers)
set src_w 24
set src_l 2.5
set src_ng 16
set src_rows 2
set cas_w 32
set cas_l 0.3
set cas_ng 4
set sw_w 48
set sw_l 0.13
set sw_ng 6

# wiring
set bar 0.3
set track 0.3
set bus 0.5
set line_pitch 1.0
set out_line 1.5
set out_pitch 2.5
set tap_half 0.25
set margin 1.0

# unit order after the 4 x 4 Latin-square layouts of "Unary DAC Linearity Improvement Algorithm
# with Unit Cell Sorting Based on Magic Square Properties" (Higashino, Mohyar, Kobayashi).
# Every symbol of this square sits once in each row and column and has its centroid at the
# centre of the array. A and B are MSB 512, C is MSB 256, and D is split into two
# centre-symmetric pairs: MSB 128 on the corners, MSB 64 and the dummy in the middle.
set square {
    {A B C D}
    {C D A B}
    {B A D C}
    {D C B A}
}
set group_of {A 3 B 3 C 2}
set split_d {{0 3} 1 {3 0} 1 {1 1} 0 {2 2} D}
set instances {0 XU0 1 {XU1 XU2} 2 {XU3 XU4 XU5 XU6} 3 {XU7 XU8 XU9 XU10 XU11 XU12 XU13 XU14} D XU15}

set top unasteer_msb_array
set grid 0.005

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# vias are painted last, because metal painted over a contact would replace it
set vias {}

proc via {type x y} {
    lappend ::vias [list $type $x $y]
}

proc paint_vias {} {
    foreach item $::vias {
        lassign $item type x y
        rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# one device definition for each size
proc make_device {name w l ng rows} {
    set nf [expr {$ng / $rows}]
    set finger [expr {double($w) / $ng}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos probe_$name w $finger l $l nf $nf guard 0 topc 1 botc 0 \
        conn_gates 1 viagate 0 viasrc 100 viadrn 100 doports 0
    select cell probe_$name
    set def [instance list celldef probe_$name]
    lassign [box values] x1 y1 x2 y2
    delete
    cellname rename $def unasteer_msb_$name
    set pitch [expr {$l + 2 * [dict get $::sg13g2::ruleset gate_to_diffcont]}]
    set ::device($name) [dict create def unasteer_msb_$name nf $nf w $finger l $l pitch $pitch \
        width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]]
}

# place a device with its centre at (x, y), and return the wiring rows it offers
proc place_device {name use x y} {
    set d $::device($name)
    set width [dict get $d width]
    set height [dict get $d height]
    set half [expr {[dict get $d w] / 2.0}]
    box values [snap [expr {$x - $width / 2.0}]] [snap [expr {$y - $height / 2.0}]] \
        [snap [expr {$x - $width / 2.0}]] [snap [expr {$y - $height / 2.0}]]
    getcell [dict get $d def]
    identify $use
    select clear

    set nf [dict get $d nf]
    set pitch [dict get $d pitch]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set drains {}
    set sources {}
    foreach column $columns k [lsearch -all $columns *] {
        if {$k % 2 == 0} {lappend drains $column} else {lappend sources $column}
    }
    # With the gate contacted on top only, the diffusion sits 95 nm below the device's centre, and the
    # drain and source bars are kept inside the generator's M2 stripes over it.
    return [dict create x $x y $y drains $drains sources $sources \
        left [expr {$x - $width / 2.0}] right [expr {$x + $width / 2.0}] \
        bottom [expr {$y - $height / 2.0}] top [expr {$y + $height / 2.0}] \
        drain_y [expr {$y + $half - 0.45}] source_y [expr {$y - $half + 0.2}] \
        gate_y [expr {$y + $half + 0.45}] gate_x [expr {[lindex $columns 0] + $pitch / 2.0}] \
        gate_bar [expr {$y + $half + 0.125}]]
}

# M3 bar joining stripes of one terminal; stripes near a via3 of the same bar are skipped
proc bar {x1 x2 y stripes taps} {
    set half [expr {$::bar / 2.0}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach stripe $stripes {
        set clear 1
        foreach tap $taps {
            if {abs($stripe - $tap) < 0.25} {set clear 0}
        }
        if {$clear} {via via2 $stripe $y}
    }
    foreach tap $taps {
        via via3 $tap $y
    }
}

# gate stack from the device's M1 gate bar up to an M3 gate bar
proc gate_bar {dev x1 x2 taps} {
    set gx [dict get $dev gate_x]
    set gy [dict get $dev gate_y]
    set g1 [dict get $dev gate_bar]
    rect m1 [expr {$gx - 0.15}] [expr {$g1 - 0.08}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
    rect m2 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.6}] [expr {$gy + 0.15}]
    via via1 $gx $gy
    bar $x1 $x2 $gy [list [expr {$gx + 0.45}]] $taps
}

# unit geometry
proc unit_size {} {
    set src $::device(src)
    set cas $::device(cas)
    set sw $::device(sw)
    set inner [expr {max([dict get $src width], 4 * [dict get $sw width] + 6.0, [dict get $cas width])}]
    set ::unit_w [snap [expr {$inner + 2 * ($::margin + $::tap_half)}]]
    set y $::margin
    set ::rows {}
    foreach row [concat [lrepeat $::src_rows src] cas sw] {
        set height [dict get $::device($row) height]
        lappend ::rows [list $row [expr {$y + $height / 2.0}]]
        set y [expr {$y + $height + 0.9}]
    }
    set ::unit_h [snap [expr {$y - 0.9 + 0.325 + 0.775}]]
}

# track positions inside a unit, from its left edge
proc unit_tracks {} {
    set w $::unit_w
    foreach kind {A P N B} k {0 1 2 3} {
        set c [expr {$w * (2 * $k + 1) / 8.0}]
        set ::switch_x($kind) $c
        if {$kind in {A P}} {
            set ::bus_x($kind) [expr {$c + 1.05}]
            set ::slot_x($kind) [list [expr {$c - 1.2}] [expr {$c - 0.4}] [expr {$c + 0.4}]]
        } else {
            set ::bus_x($kind) [expr {$c - 1.05}]
            set ::slot_x($kind) [list [expr {$c + 1.2}] [expr {$c + 0.4}] [expr {$c - 0.4}]]
        }
    }
    # The bias tracks sit between VSS tracks, away from the output buses and the switch gate bars.
    # Beside the OUTP and OUTN buses they took 34 and 29 fF, which kicked VBN and VBC on every code.
    # VSS stays off the centre column of the source and cascode, whose stripe would have no room for
    # its via2; the two shields carry no taps. The output buses moved 0.15 um out to make room.
    set mid [expr {$w / 2.0}]
    set ::shield_x [list [expr {$mid - 1.35}] [expr {$mid + 1.49}]]
    set ::vbn_x [expr {$mid - 0.7}]
    set ::vss_x [expr {$mid + 0.34}]
    set ::vbc_x [expr {$mid + 0.98}]
    set ::com_x [expr {($::switch_x(A) + $::switch_x(P)) / 2.0}]
    set ::src_x [expr {($::switch_x(N) + $::switch_x(B)) / 2.0}]
}

# one unit at (ux, uy); slot is the gate track of its group, or "dummy" for an edge cell
proc unit {name ux uy slot} {
    set dummy [expr {$slot eq "dummy"}]
    set left [expr {$ux + $::margin}]
    set right [expr {$ux + $::unit_w - $::margin}]
    set vss [expr {$ux + $::vss_x}]
    set result {}

    # source rows, cascode and switch quad
    set index 0
    foreach row $::rows {
        lassign $row kind y
        set y [expr {$uy + $y}]
        switch $kind {
            src {
                set dev [place_device src ${name}_src$index [expr {$ux + $::unit_w / 2.0}] $y]
                incr index
                if {$dummy} {
                    set taps(g) $vss; set taps(d) $vss; set taps(s) $vss
                } else {
                    set taps(g) [expr {$ux + $::vbn_x}]
                    set taps(d) [expr {$ux + $::src_x}]
                    set taps(s) $vss
                }
                bar $left $right [dict get $dev drain_y] [dict get $dev drains] $taps(d)
                bar $left $right [dict get $dev source_y] [dict get $dev sources] $taps(s)
                gate_bar $dev $left $right $taps(g)
                if {![dict exists $result src_gate]} {
                    dict set result src_gate [dict get $dev gate_y]
                    dict set result src_drain [dict get $dev drain_y]
                }
            }
            cas {
                set dev [place_device cas ${name}_cas [expr {$ux + $::unit_w / 2.0}] $y]
                if {$dummy} {
                    set taps(g) $vss; set taps(d) $vss; set taps(s) $vss
                } else {
                    set taps(g) [expr {$ux + $::vbc_x}]
                    set taps(d) [expr {$ux + $::com_x}]
                    set taps(s) [expr {$ux + $::src_x}]
                }
                bar $left $right [dict get $dev drain_y] [dict get $dev drains] $taps(d)
                bar $left $right [dict get $dev source_y] [dict get $dev sources] $taps(s)
                gate_bar $dev $left $right $taps(g)
                dict set result cas_high [dict get $dev drain_y]
                dict set result cas_source [dict get $dev source_y]
                dict set result cas_gate [dict get $dev gate_y]
            }
            sw {
                set sources {}
                set drains {}
                foreach kind {A P N B} {
                    set dev [place_device sw ${name}_sw$kind [expr {$ux + $::switch_x($kind)}] $y]
                    set sources [concat $sources [dict get $dev sources]]
                    set span_left [expr {[dict get $dev left] - 0.1}]
                    set span_right [expr {[dict get $dev right] + 0.1}]
                    if {$dummy} {
                        set drains [concat $drains [dict get $dev drains]]
                        gate_bar $dev $span_left $span_right {}
                    } else {
                        bar $span_left $span_right [dict get $dev drain_y] [dict get $dev drains] \
                            [expr {$ux + $::bus_x($kind)}]
                        gate_bar $dev $span_left $span_right \
                            [expr {$ux + [lindex $::slot_x($kind) $slot]}]
                    }
                    set sw_dev $dev
                }
                # an edge cell joins its switch rows into single bars, all on VSS
                if {$dummy} {
                    bar $left $right [dict get $sw_dev drain_y] $drains $vss
                    rect m3 $left [expr {[dict get $sw_dev gate_y] - $::bar / 2.0}] \
                        $right [expr {[dict get $sw_dev gate_y] + $::bar / 2.0}]
                    via via3 $vss [dict get $sw_dev gate_y]
                    bar $left $right [dict get $sw_dev source_y] $sources $vss
                } else {
                    bar $left $right [dict get $sw_dev source_y] $sources [expr {$ux + $::com_x}]
                }
                dict set result sw_low [dict get $sw_dev source_y]
                dict set result sw_drain [dict get $sw_dev drain_y]
                dict set result sw_gate [dict get $sw_dev gate_y]
            }
        }
    }

    # local cascode nets
    if {!$dummy} {
        set x [expr {$ux + $::com_x}]
        rect m4 [expr {$x - $::track / 2.0}] [expr {[dict get $result cas_high] - 0.15}] \
            [expr {$x + $::track / 2.0}] [expr {[dict get $result sw_low] + 0.15}]
        set x [expr {$ux + $::src_x}]
        rect m4 [expr {$x - $::track / 2.0}] [expr {[dict get $result src_drain] - 0.15}] \
            [expr {$x + $::track / 2.0}] [expr {[dict get $result cas_source] + 0.15}]
    }
    return $result
}

# substrate tap line along x or y, on VSS
proc tap_line {x1 y1 x2 y2} {
    set h $::tap_half
    rect psubdiff [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect psubdiffcont [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# VSS tap from the tap line up to an M4 track
proc tap_stack {x y} {
    rect m2 [expr {$x - 1.15}] [expr {$y - 0.15}] [expr {$x - 0.35}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.65}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 [expr {$x - 1.0}] $y
    via via2 [expr {$x - 0.5}] $y
    via via3 $x $y
}

proc track {x y1 y2 width} {
    rect m4 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc port_label {name x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c m5
    select area label
    port make
    select clear
}

# build, never on top of an earlier run's cells, which load would read back
drc off
foreach name [list $top unasteer_msb_src unasteer_msb_cas unasteer_msb_sw] {
    file delete -force $name.mag
}
load $top -silent
make_device src $src_w $src_l $src_ng $src_rows
make_device cas $cas_w $cas_l $cas_ng 1
make_device sw $sw_w $sw_l $sw_ng 1
load $top
unit_size
unit_tracks

# sites: a 6 x 6 grid, the inner 4 x 4 carries current
set sites 6
set width [expr {$sites * $unit_w}]
set height [expr {$sites * $unit_h}]
foreach {group names} $instances {set left_names($group) $names}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set symbol [lindex $square $row $column]
        if {$symbol eq "D"} {
            set group [dict get $split_d [list $row $column]]
        } else {
            set group [dict get $group_of $symbol]
        }
        set name [lindex $left_names($group) 0]
        set left_names($group) [lrange $left_names($group) 1 end]
        set slot [expr {$group eq "3" ? 0 : ($group eq "2" ? 1 : 2)}]
        # row 0 of the square is the top row
        set site([expr {4 - $row}],[expr {$column + 1}]) [list $name $group $slot]
        set column_group($column,$slot) $group
    }
}
for {set i 0} {$i < $sites} {incr i} {
    for {set j 0} {$j < $sites} {incr j} {
        if {![info exists site($i,$j)]} {
            set site($i,$j) [list E${i}_$j dummy dummy]
        }
        lassign $site($i,$j) name group slot
        set geometry($i,$j) [unit [string tolower $name] [expr {$j * $unit_w}] [expr {$i * $unit_h}] $slot]
    }
}

# substrate tap grid
for {set k 0} {$k <= $sites} {incr k} {
    tap_line 0 [expr {$k * $unit_h}] $width [expr {$k * $unit_h}]
    tap_line [expr {$k * $unit_w}] 0 [expr {$k * $unit_w}] $height
}
for {set j 0} {$j < $sites} {incr j} {
    for {set k 0} {$k <= $sites} {incr k} {
        tap_stack [expr {$j * $unit_w + $vss_x}] [expr {$k * $unit_h}]
    }
}

# top lines: bias, VSS and switch gates
# The bias lines sit next to the array and VSS lies between them and the gate lines. With VBC beside
# SP3, each code change coupled 11 fF of full-swing gate into VBC, and at 0.5 mA the slow recovery of
# VBC moved the array current by up to 2 LSB for a hundred nanoseconds.
set nets {VBC VBN VSS}
foreach group {3 2 1 0 D} {
    foreach kind {P N A B} {lappend nets S$kind$group}
}
set base [expr {$height + 1.5}]
foreach net $nets k [lsearch -all $nets *] {
    set line_y($net) [expr {$base + $k * $line_pitch}]
}
set line_half 0.25
foreach net $nets {
    set x1 [expr {$net eq "VSS" ? 0 : $unit_w}]
    set x2 [expr {$net eq "VSS" ? $width : $width - $unit_w}]
    rect m5 [expr {$x1 + 0.3}] [expr {$line_y($net) - $line_half}] [expr {$x2 - 0.3}] [expr {$line_y($net) + $line_half}]
    port_label $net [expr {$x1 + 0.3}] [expr {$line_y($net) - $line_half}] [expr {$x1 + 0.8}] [expr {$line_y($net) + $line_half}]
}

# bottom lines: outputs and calibration lines, OUTP and OUTN nearest to the array
set outs {OUTP OUTN CALA CALB}
foreach net $outs k {0 1 2 3} {
    set out_y($net) [expr {-1.5 - $out_line / 2.0 - $k * $out_pitch}]
    rect m5 [expr {$unit_w + 0.3}] [expr {$out_y($net) - $out_line / 2.0}] \
        [expr {$width - $unit_w - 0.3}] [expr {$out_y($net) + $out_line / 2.0}]
    port_label $net [expr {$unit_w + 0.3}] [expr {$out_y($net) - $out_line / 2.0}] \
        [expr {$unit_w + 0.8}] [expr {$out_y($net) + $out_line / 2.0}]
}

# column tracks
proc up_track {net x low width} {
    set y $::line_y($net)
    track $x $low [expr {$y + 0.25}] $width
    via via4 $x $y
}
for {set j 0} {$j < $sites} {incr j} {
    set x0 [expr {$j * $unit_w}]
    up_track VSS [expr {$x0 + $vss_x}] [expr {-0.15}] $bus
    if {$j == 0 || $j == $sites - 1} continue
    foreach x $shield_x {
        up_track VSS [expr {$x0 + $x}] [expr {-0.15}] $track
    }
    set column [expr {$j - 1}]
    set low $geometry(1,$j)
    up_track VBN [expr {$x0 + $vbn_x}] [expr {[dict get $low src_gate] - 0.15}] $track
    up_track VBC [expr {$x0 + $vbc_x}] [expr {[dict get $low cas_gate] - 0.15}] $track
    set high $geometry(4,$j)
    foreach kind {P N A B} net {OUTP OUTN CALA CALB} {
        set x [expr {$x0 + $bus_x($kind)}]
        track $x [expr {$out_y($net) - 0.25}] [expr {[dict get $high sw_drain] + 0.15}] $bus
        via via4 $x $out_y($net)
    }
    foreach slot {0 1 2} {
        set group $column_group($column,$slot)
        # lowest unit of this group in the column
        for {set i 1} {$i <= 4} {incr i} {
            if {[lindex $site($i,$j) 1] eq $group} break
        }
        set low [expr {[dict get $geometry($i,$j) sw_gate] - 0.15}]
        foreach kind {P N A B} {
            up_track S$kind$group [expr {$x0 + [lindex $slot_x($kind) $slot]}] $low $track
        }
    }
}

paint_vias
select top cell
writeall force
gds write $top.gds
quit -noprompt
