# ----------------------------------------------------------------------------
# moiret_column.tcl : Magic layout of one Moiret bit column
# ----------------------------------------------------------------------------

# Devices are kit generator cells without guard rings. Each periphery row but
# the output latch NMOS shares one tap strip under its devices, and the bit
# cell carries its own three taps.
# Gates leave upward on metal1, sources and drains downward, onto metal2 tracks
# beside each row, and metal3 verticals join the rows and the array.

# Cells left by an earlier run would be loaded and drawn over, so clear them.
set output_dir build/layout
file mkdir $output_dir
cd $output_dir
foreach old [glob -nocomplain *.mag] { file delete $old }

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

# internal units of 5 nm
proc iu {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# track and via sizes
# Tracks are drawn at the minimum metal2 width and widened only at their vias,
# because the track's own area and sidewall are most of a short net's load.
set track_pitch    0.50
set track_width    0.14
set pad_height     0.32
set stub_width     0.23
set via1_size      0.26
set vertical_width 0.34
set tap_height     0.41
set column_half    3.71

# contacts and pads
proc mcon_at {x y} {
    square mcon $x $y 0.17
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
}

proc via1_at {x y} {
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
}

proc via2_at {x y} {
    square via2 $x $y 0.28
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc poly_contact {x y} {
    square pc $x $y 0.17
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
}

proc tap_contact {type x y} {
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set cut [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    square $cut $x $y 0.17
    rect li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
}

proc li_wire {x y1 y2} {
    rect li [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

proc m1_wire {y x1 x2} {
    rect metal1 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.115}]
}

# Generator outline for nf = 1 with the gate contact on top only, from the
# device origin: diffusion bottom, gate contact centre and contact offset.
proc outline {type w l} {
    if {$type eq "nfet"} {
        set chan_lo [expr {-$w / 2.0 - 0.155}]
        set gate_y [expr {$chan_lo + $w + 0.275}]
    } else {
        set chan_lo [expr {-$w / 2.0 - 0.18}]
        set gate_y [expr {$chan_lo + $w + 0.32}]
    }
    dict set o chan_lo $chan_lo
    dict set o gate_y  $gate_y
    dict set o sd_x    [expr {$l / 2.0 + 0.145}]
    return $o
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

# Periphery devices keep the top gate contact. A source or drain gets metal1
# only over its lowest contact (viasrc and viadrn +1 anchor one contact at the
# south end), where the stub lands, so no metal1 strap runs beside the gate.
proc device_cell {type w l} {
    set name [format "moiret_%s_w%03d_l%03d" $type [expr {round($w * 100)}] [expr {round($l * 100)}]]
    if {![info exists ::device_drawn($name)]} {
        set ::device_drawn($name) 1
        load $name -silent
        set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
        foreach {key value} [list w $w l $l guard 0 botc 0 viasrc +1 viadrn +1] {
            dict set p $key $value
        }
        sky130::sky130_fd_pr__${type}_01v8_draw $p
    }
    return $name
}

# Bit cell devices are bare: no gate contact and only li1 on the contacts.
proc bare_cell {type w l} {
    set name [format "moiret_bare_%s_w%03d_l%03d" $type [expr {round($w * 100)}] [expr {round($l * 100)}]]
    if {![info exists ::device_drawn($name)]} {
        set ::device_drawn($name) 1
        load $name -silent
        set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
        foreach {key value} [list w $w l $l guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0] {
            dict set p $key $value
        }
        sky130::sky130_fd_pr__${type}_01v8_draw $p
    }
    return $name
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# A row is a list of devices {name type w l x gate left right}, with all
# diffusions bottom-aligned above one tap strip. A source or drain on the bulk
# net (VSS for nfet, VDD for pfet) is also tied by li1 to the strip below it.
# Each channel entry is {net level {vertical x ...} {reach x ...}}; level 0 lies
# next to the devices, and a second track of one net takes a suffix (VDD/above).
# A tap strip is {type x1 x2}, p under nfets and n in a well under pfets.
# A shared net has no track of its own below the row, and its stubs land on
# the upper track of that net in the row beneath.
# Returns the top of the row.
proc row {cell ybase devices lower upper taps {gap 0} {shared {}}} {
    global track_pitch track_width pad_height stub_width via1_size tap_height

    foreach device $devices {
        lassign $device name type w l
        device_cell $type $w $l
    }
    load $cell

    set lower_levels 0
    foreach entry $lower { set lower_levels [expr {max($lower_levels, [lindex $entry 1] + 1)}] }
    set upper_levels 0
    foreach entry $upper { set upper_levels [expr {max($upper_levels, [lindex $entry 1] + 1)}] }

    set track0 [expr {$ybase + 0.25 + ($lower_levels - 1) * $track_pitch}]
    set diff_lo [expr {$track0 + 0.55}]
    set tap_y [expr {$diff_lo - 0.27 - $tap_height / 2.0}]
    set pad_hi 0
    set well_hi $diff_lo
    foreach device $devices {
        lassign $device name type w l
        set o [outline $type $w $l]
        set pad_hi [expr {max($pad_hi, $diff_lo + [dict get $o gate_y] - [dict get $o chan_lo])}]
        if {$type eq "pfet"} {
            set well_hi [expr {max($well_hi, $diff_lo + [dict get $o gate_y] - [dict get $o chan_lo] + 0.165)}]
        }
    }
    foreach entry $lower {
        lassign $entry net level
        set lower_y($net) [expr {$track0 - $level * $track_pitch}]
    }
    foreach net $shared {
        set lower_y($net) $::track_y($cell,$net,upper)
    }
    foreach entry $upper {
        lassign $entry net level
        set upper_y($net) [expr {$pad_hi + 0.3 + $level * $track_pitch}]
    }

    # tap strips, with the n strips in their well
    foreach strip $taps {
        lassign $strip type x1 x2
        set ty1 [expr {$tap_y - $tap_height / 2.0}]
        rect [expr {$type eq "p" ? "psd" : "nsd"}] $x1 $ty1 $x2 [expr {$tap_y + $tap_height / 2.0}]
        rect li $x1 [expr {$tap_y - 0.085}] $x2 [expr {$tap_y + 0.085}]
        if {$type eq "n"} {
            rect nwell [expr {$x1 - 0.18}] [expr {$ty1 - 0.18}] [expr {$x2 + 0.18}] [expr {$well_hi + 0.18}]
        }
    }

    # devices and their stubs
    set half [expr {$stub_width / 2.0}]
    foreach device $devices {
        lassign $device name type w l x gate left right
        set o [outline $type $w $l]
        set y [expr {$diff_lo - [dict get $o chan_lo]}]
        box values [iu $x] [iu $y] [iu $x] [iu $y]
        getcell [device_cell $type $w $l] child 0 0
        identify $name

        set body [expr {$type eq "nfet" ? "VSS" : "VDD"}]
        set strip_type [expr {$type eq "nfet" ? "p" : "n"}]
        set sd_x [dict get $o sd_x]
        foreach net [list $left $right] tx [list [expr {$x - $sd_x}] [expr {$x + $sd_x}]] {
            if {$net eq $body} {
                set inside 0
                foreach strip $taps {
                    lassign $strip st sx1 sx2
                    if {$st eq $strip_type && $tx - 0.085 >= $sx1 && $tx + 0.085 <= $sx2} { set inside 1 }
                }
                if {!$inside} { error "$cell $name: no $strip_type tap strip under $tx" }
                square [expr {$strip_type eq "p" ? "psc" : "nsc"}] $tx $tap_y 0.17
                li_wire $tx [expr {$tap_y - 0.175}] [expr {$diff_lo + 0.1}]
            }
            if {![info exists lower_y($net)]} { error "$cell $name: no lower track for $net" }
            rect metal1 [expr {$tx - $half}] [expr {$lower_y($net) - 0.16}] [expr {$tx + $half}] [expr {$diff_lo + 0.1}]
            lappend lower_stubs($net) $tx
        }
        if {![info exists upper_y($gate)]} { error "$cell $name: no upper track for $gate" }
        set gy [expr {$y + [dict get $o gate_y]}]
        rect metal1 [expr {$x - $via1_size / 2.0}] $gy [expr {$x + $via1_size / 2.0}] [expr {$upper_y($gate) + 0.16}]
        lappend upper_stubs($gate) $x
    }

    # tracks
    foreach channel {lower upper} {
        set spans {}
        set entries [set $channel]
        if {$channel eq "lower"} {
            foreach net $shared { lappend entries [list $net shared {} {}] }
        }
        foreach entry $entries {
            lassign $entry net level verticals reach
            set ty [set ${channel}_y($net)]
            set net [lindex [split $net /] 0]
            set stubs {}
            if {[info exists ${channel}_stubs($net)]} { set stubs [set ${channel}_stubs($net)] }
            set lo 1e9
            set hi -1e9
            set pads {}
            set metal1_pads {}
            foreach sx $stubs {
                rect metal1 [expr {$sx - $via1_size / 2.0}] [expr {$ty - 0.16}] [expr {$sx + $via1_size / 2.0}] [expr {$ty + 0.16}]
                square via1 $sx $ty $via1_size
                lappend pads [list [expr {$sx - $via1_size / 2.0}] [expr {$sx + $via1_size / 2.0}]]
                lappend metal1_pads [list [expr {$sx - $via1_size / 2.0}] [expr {$sx + $via1_size / 2.0}]]
                set lo [expr {min($lo, $sx - $via1_size / 2.0)}]
                set hi [expr {max($hi, $sx + $via1_size / 2.0)}]
            }
            foreach vx $verticals {
                foreach sx $stubs {
                    if {abs($vx - $sx) < 0.27} { error "$cell $net: via2 at $vx on the via1 at $sx" }
                }
                via2_at $vx $ty
                lappend ::vertical_y($cell,$net,$vx) $ty
                lappend pads [list [expr {$vx - 0.185}] [expr {$vx + 0.185}]]
                set lo [expr {min($lo, $vx - 0.2)}]
                set hi [expr {max($hi, $vx + 0.2)}]
            }

            # pads of a shared track include those of the row beneath
            if {$level eq "shared"} {
                set key $cell,$net,upper
                set pads [concat $pads $::track_pads($key)]
                set metal1_pads [concat $metal1_pads $::track_metal1_pads($key)]
                lassign $::track_span($key) old_lo old_hi
                set lo [expr {min($lo, $old_lo)}]
                set hi [expr {max($hi, $old_hi)}]
            }
            set last {}
            foreach pad [lsort -real -index 0 $metal1_pads] {
                lassign $pad px1 px2
                if {$last ne {} && $px1 > $last && $px1 - $last < 0.14} {
                    rect metal1 $last [expr {$ty - 0.16}] $px1 [expr {$ty + 0.16}]
                }
                set last [expr {$last eq {} ? $px2 : max($last, $px2)}]
            }

            # via pads, filled between where the narrow track would leave a notch
            set last {}
            foreach pad [lsort -real -index 0 $pads] {
                lassign $pad px1 px2
                rect metal2 $px1 [expr {$ty - $pad_height / 2.0}] $px2 [expr {$ty + $pad_height / 2.0}]
                if {$last ne {} && $px1 - $last < 0.3} {
                    rect metal2 $last [expr {$ty - $pad_height / 2.0}] $px1 [expr {$ty + $pad_height / 2.0}]
                }
                set last [expr {$last eq {} ? $px2 : max($last, $px2)}]
            }
            foreach rx $reach {
                set lo [expr {min($lo, $rx)}]
                set hi [expr {max($hi, $rx)}]
            }
            if {$level ne "shared"} {
                foreach other $spans {
                    lassign $other other_net other_level other_lo other_hi
                    if {$other_level == $level && $lo < $other_hi + 0.14 && $hi > $other_lo - 0.14} {
                        error "$cell: $net and $other_net meet on $channel level $level"
                    }
                }
                lappend spans [list $net $level $lo $hi]
                set ::track_y($cell,$net,$channel) $ty
            }
            rect metal2 $lo [expr {$ty - $track_width / 2.0}] $hi [expr {$ty + $track_width / 2.0}]
            set ::track_pads($cell,$net,$channel) $pads
            set ::track_metal1_pads($cell,$net,$channel) $metal1_pads
            set ::track_span($cell,$net,$channel) [list $lo $hi]
        }
    }

    return [expr {$pad_hi + 0.3 + ($upper_levels - 1) * $track_pitch + 0.25 + $gap}]
}

# A vertical runs between its outermost via2, or further to the given ends.
proc verticals {cell {ends {}}} {
    global vertical_width
    load $cell
    set runs {}
    foreach key [array names ::vertical_y $cell,*] {
        lassign [split $key ,] - net x
        set ys $::vertical_y($key)
        set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {[dict exists $ends $net]} {
            lassign [dict get $ends $net] end_lo end_hi
            set lo [expr {min($lo, $end_lo)}]
            set hi [expr {max($hi, $end_hi)}]
        }
        foreach run $runs {
            lassign $run other_net other_x other_lo other_hi
            if {abs($other_x - $x) < 0.64 && $lo < $other_hi + 0.3 && $hi > $other_lo - 0.3} {
                error "$cell: verticals $net and $other_net meet at $x"
            }
        }
        lappend runs [list $net $x $lo $hi]
        rect metal3 [expr {$x - $vertical_width / 2.0}] $lo [expr {$x + $vertical_width / 2.0}] $hi
    }
}

proc tag {name layer x y} {
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $name c $layer
}

proc pin {name layer x y index} {
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Bit cell
# ----------------------------------------------------------------------------

# The pull-ups share one well strip down the middle of the column, and the
# pull-downs face it from either side. Each storage node crosses on metal1, Q
# above the devices and QB below, and the poly bars join the inverter gates.
set cell_height 2.75
set device_y    1.37
set upper_y     1.99
set lower_y     0.75
set tap_y       0.25
set word_y      2.45

load moiret_bitcell -silent
foreach {name type w l x} {
    XMPG0 nfet 0.42 0.15 -2.62
    XMPD0 nfet 0.70 0.15 -1.62
    XMPU0 pfet 0.42 0.30 -0.295
    XMPU1 pfet 0.42 0.30  0.295
    XMPD1 nfet 0.70 0.15  1.62
    XMPG1 nfet 0.42 0.15  2.62
} {
    set device [bare_cell $type $w $l]
    load moiret_bitcell
    box values [iu $x] [iu $device_y] [iu $x] [iu $device_y]
    getcell $device child 0 0
    identify $name
}
load moiret_bitcell

# well and taps
rect nwell -0.915 -0.2 0.915 $cell_height
tap_contact p -1.4 $tap_y
tap_contact n  0.0 $tap_y
tap_contact p  1.4 $tap_y

# inverter gates
rect poly -1.695 0.70 -0.145 0.90
rect poly -1.695 0.70 -1.545 0.95
rect poly -0.445 0.70 -0.145 1.10
poly_contact -1.0 $lower_y
rect poly 0.145 1.84 1.695 2.04
rect poly 0.145 1.62 0.445 2.04
poly_contact 1.0 $upper_y

# pass gates, contacted inward of the bitlines
rect poly -2.695 1.65 -2.545 $word_y
rect poly  2.545 1.65  2.695 $word_y
rect poly -2.695 [expr {$word_y - 0.135}] -2.3 [expr {$word_y + 0.135}]
rect poly  2.3 [expr {$word_y - 0.135}] 2.695 [expr {$word_y + 0.135}]
poly_contact -2.3 $word_y
poly_contact  2.3 $word_y

# storage nodes
rect li -2.485 1.285 -1.755 1.455
rect li  1.755 1.285  2.485 1.455
li_wire -1.84 $device_y 2.075
li_wire -0.59 $device_y 2.075
li_wire  0.59 0.665 $device_y
li_wire  1.84 0.665 $device_y
foreach x {-1.84 -0.59 1.0} { mcon_at $x $upper_y }
foreach x {-1.0 0.59 1.84} { mcon_at $x $lower_y }
m1_wire $upper_y -1.84 1.0
m1_wire $lower_y -1.0 1.84

# supplies
foreach x {-1.4 0.0 1.4} { li_wire $x $tap_y $device_y }
foreach {x y} [list -1.4 $tap_y 1.4 $tap_y 0.0 $device_y] {
    mcon_at $x $y
    via1_at $x $y
    via2_at $x $y
}

# bitlines on metal1, to save the via stack in every cell
foreach x {-2.84 2.84} {
    mcon_at $x $device_y
    rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $cell_height
}

# word line
foreach x {-2.3 2.3} {
    mcon_at $x $word_y
    via1_at $x $word_y
}
rect metal2 [expr {-$column_half}] [expr {$word_y - 0.13}] $column_half [expr {$word_y + 0.13}]

foreach x {-1.4 0.0 1.4} {
    rect metal3 [expr {$x - $vertical_width / 2.0}] 0 [expr {$x + $vertical_width / 2.0}] $cell_height
}
pin BL  metal1 -2.84 [expr {$cell_height / 2.0}] 1
pin BLB metal1  2.84 [expr {$cell_height / 2.0}] 2
pin WL  metal2 -3.4 $word_y 3
pin VDD metal3  0.0 [expr {$cell_height / 2.0}] 4
pin VSS metal3 -1.4 [expr {$cell_height / 2.0}] 5

# ----------------------------------------------------------------------------
# Periphery, from the output latch up to the write driver
# ----------------------------------------------------------------------------

# Metal3 columns: VDD at 0 and VSS at 1.4 either side run the whole column.
# PRE_B, DB and the output latch nodes use 0.7, SO and SOB 2.1, the bitlines
# 2.84, NB and NA 3.3, and Q 3.4, each on its own rows. SO and SOB run from
# the output latch PMOS to the isolation row and cross only the two sense
# rows between them, which share one channel.
set top moiret_column
load $top -silent
set y 0

# output buffer, in a row of its own so that the latch rows stay mirrored
set y [row $top $y {
    {XOUT_XMBN  nfet 0.60 0.15 -2.0  XB  Q   VSS}
    {XOUT_XMBP  pfet 1.20 0.15  1.2  XB  Q   VDD}
} {
    {Q   0 {-3.4}}
    {VSS 1 {-1.4}}
    {VDD 1 {0}}
} {
    {XB  0 {-0.7}}
} {
    {p -2.6 -0.9}
    {n 0.6 2.4}
}]

# output latch: NMOS cross pair
# The sense-node NMOS sit in the sense row, so NA and NB come down on
# verticals at the column edge. There is no VSS terminal in this row, and
# the substrate is tapped in the rows either side.
set y [row $top $y {
    {XOUT_XMNB1 nfet 0.42 0.15 -0.55 X   NB  XB}
    {XOUT_XMNA1 nfet 0.42 0.15  0.55 XB  X   NA}
} {
    {NB  0 {-3.3}}
    {NA  0 {3.3}}
    {XB  1 {-0.7}}
    {X   1 {0.7}}
} {
    {X   0 {0.7}}
    {XB  1 {-0.7}}
} {}]

# output latch: PMOS
# The cross-coupled pair sits in the middle, with X and XB on verticals
# beside the VDD rail, so that both latch nodes stay short. SO and SOB take
# the top track, where their verticals start.
set y [row $top $y {
    {XOUT_XMPB0 pfet 0.42 0.15 -1.6  SO  VDD XB}
    {XOUT_XMPB1 pfet 0.42 0.15 -0.55 X   VDD XB}
    {XOUT_XMPA1 pfet 0.42 0.15  0.55 XB  X   VDD}
    {XOUT_XMPA0 pfet 0.42 0.15  1.6  SOB X   VDD}
} {
    {XB  0 {-0.7}}
    {X   0 {0.7}}
    {VDD 1 {0}}
} {
    {X   0 {0.7}}
    {SO  1 {-2.1}}
    {XB  1 {-0.7}}
    {SOB 1 {2.1}}
} {
    {n -2.2 2.2}
}]

# sense amplifier: input pair, tail and the output latch's sense-node NMOS
# The SO and SOB gate tracks above this row also take the load row's drains,
# so the load row has no sense-node tracks of its own. SAE keeps the lowest
# track because the reset device's drain stubs come down on either side of
# its gate stub. The extra 0.25 um above the row keeps the load row's VDD
# track off SO, which would otherwise carry 2.4% more than SOB.
set y [row $top $y {
    {XOUT_XMNB0    nfet 0.42 0.15 -2.4 SO  NB   VSS}
    {XSENSE_XMN0   nfet 2.00 0.15 -1.1 SOB SO   TAIL}
    {XSENSE_XMTAIL nfet 2.00 0.15  0.0 SAE TAIL VSS}
    {XSENSE_XMN1   nfet 2.00 0.15  1.1 SO  TAIL SOB}
    {XOUT_XMNA0    nfet 0.42 0.15  2.4 SOB VSS  NA}
} {
    {NB   0 {-3.3}}
    {SO   0 {-2.1}}
    {TAIL 0 {}}
    {SOB  0 {2.1}}
    {NA   0 {3.3}}
    {VSS  1 {-1.4 1.4}}
} {
    {SAE 0 {}}
    {SOB 1 {2.1}}
    {SO  2 {-2.1}}
} {
    {p -2.9 2.9}
} 0.25]

# sense amplifier: restoring loads and reset
# Each load sits on the side of its gate's vertical, so the gate tracks stay
# short, and the drains land on the sense row's tracks below. SRB must hold
# the top track across the whole row. The bitline tracks of the isolation
# row then face one net on both sides, and SRB's rise as the reset lets go
# lifts BL and BLB alike.
set y [row $top $y {
    {XSENSE_XMRS0 pfet 0.42 0.15 -2.4 SRB SO  VDD}
    {XSENSE_XMP1  pfet 0.84 0.30 -1.2 SO  SOB VDD}
    {XSENSE_XMREQ pfet 0.42 0.15  0.0 SRB SO  SOB}
    {XSENSE_XMP0  pfet 0.84 0.30  1.2 SOB VDD SO}
    {XSENSE_XMRS1 pfet 0.42 0.15  2.4 SRB VDD SOB}
} {
    {VDD 0 {0}}
} {
    {SO  0 {-2.1}}
    {SOB 0 {2.1}}
    {SRB 1 {}}
} {
    {n -2.8 2.8}
} 0 {SO SOB}]

set srb_y $::track_y($top,SRB,upper)

# isolation, precharge and equalize
# SO and SOB take the lowest track, so their verticals end below the
# bitline verticals.
set y [row $top $y {
    {XSENSE_XMISO0 pfet 1.00 0.15 -2.3  ISO   SO  BL}
    {XPRE_XMPRE0   pfet 0.42 0.15 -1.15 PRE_B BL  VDD}
    {XPRE_XMEQ     pfet 0.84 0.15  0.0  PRE_B BL  BLB}
    {XPRE_XMPRE1   pfet 0.42 0.15  1.15 PRE_B VDD BLB}
    {XSENSE_XMISO1 pfet 1.00 0.15  2.3  ISO   BLB SOB}
} {
    {VDD 0 {0}}
    {BL  1 {-2.84}}
    {BLB 1 {2.84}}
    {SO  2 {-2.1}}
    {SOB 2 {2.1}}
} {
    {PRE_B 0 {-0.7 0.7}}
    {ISO   1 {}}
} {
    {n -2.8 2.8}
}]
set iso_y $::track_y($top,ISO,upper)

# write driver, with the data inverter PMOS in a well of its own
set y [row $top $y {
    {XWRITE_XMD0 nfet 1.50 0.15 -2.6  DB  N0  BL}
    {XWRITE_XME0 nfet 1.50 0.15 -1.6  WEN VSS N0}
    {XWRITE_XMDN nfet 0.42 0.15 -0.6  D   VSS DB}
    {XWRITE_XMDP pfet 0.84 0.15  0.85 D   VDD DB}
    {XWRITE_XME1 nfet 1.50 0.15  2.25 WEN VSS N1}
    {XWRITE_XMD1 nfet 1.50 0.15  3.25 D   N1  BLB}
} {
    {N0  0 {}}
    {DB  0 {0.7}}
    {N1  0 {}}
    {BL  1 {-2.84}}
    {VSS 1 {-1.4 1.4}}
    {BLB 1 {2.84}}
    {VDD 2 {0}}
} {
    {DB  0 {0.7}}
    {D   1 {}}
    {WEN 2 {}}
} {
    {p -3.0 -0.6}
    {n 0.4 1.3}
    {p 1.93 3.65}
}]
set wen_y $::track_y($top,WEN,upper)
set d_y $::track_y($top,D,upper)
set array_y $y

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

load $top
for {set i 0} {$i < 16} {incr i} {
    set cy [expr {$array_y + $i * $cell_height}]
    box values 0 [iu $cy] 0 [iu $cy]
    getcell moiret_bitcell child 0 0
    identify XCELL$i
}

# The rail verticals end where the array's own begin, and the bitlines step
# down to the array's metal1 just inside the first cell.
set step_y [expr {$array_y + 0.3}]
foreach x {-2.84 2.84} {
    via1_at $x $step_y
    via2_at $x $step_y
}
# PRE_B and Q each meet one row, so their short verticals are stretched to
# the minimum metal3 area.
set sae_y $::track_y($top,SAE,upper)
set q_y $::track_y($top,Q,lower)
set pre_y $::track_y($top,PRE_B,upper)
verticals $top [dict create BL [list $array_y $step_y] BLB [list $array_y $step_y] \
    VDD [list 0 $array_y] VSS [list 0 $array_y] \
    Q [list [expr {$q_y - 0.4}] [expr {$q_y + 0.4}]] \
    PRE_B [list [expr {$pre_y - 0.4}] [expr {$pre_y + 0.4}]]]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

load $top
for {set i 0} {$i < 16} {incr i} {
    set ty [expr {$array_y + $i * $cell_height + $word_y}]
    rect metal2 [expr {-$column_half}] [expr {$ty - 0.13}] [expr {0.5 - $column_half}] [expr {$ty + 0.13}]
    pin WL$i metal2 [expr {0.25 - $column_half}] $ty [expr {$i + 1}]
}
pin PRE_B metal3  0.7 [lindex $::vertical_y($top,PRE_B,0.7) end] 17
pin WEN   metal2  0.0 $wen_y 18
pin D     metal2  2.0 $d_y 19
pin SAE   metal2  0.0 $sae_y 20
pin ISO   metal2  0.0 $iso_y 21
pin SRB   metal2  0.0 $srb_y 22
pin Q     metal3 -3.4 [lindex $::vertical_y($top,Q,-3.4) 0] 23
pin VDD   metal3  0.0 [expr {$array_y / 2.0}] 24
pin VSS   metal3 -1.4 [expr {$array_y / 2.0}] 25

# bitline names for benches that probe the pair
tag BL  metal3 -2.84 [expr {$array_y - 0.3}]
tag BLB metal3  2.84 [expr {$array_y - 0.3}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

load $top
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "moiret_column: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
writeall force
gds write moiret_column.gds
quit -noprompt
