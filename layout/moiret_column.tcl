# ----------------------------------------------------------------------------
# moiret_column.tcl : Magic layout of one Moiret bit column
# ----------------------------------------------------------------------------

# Each device is a kit generator cell with its own guard ring as its bulk tie.
# Gates leave upward on metal1, sources, drains and rings downward, onto metal2
# tracks beside each row, and metal3 verticals join the rows.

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
set track_pitch   0.50
set track_width   0.32
set stub_width    0.23
set via1_size     0.26
set via2_size     0.28
set vertical_width 0.40

# Generator outlines for nf = 1, no lower gate contact, ring metal1 on the left.
# Offsets are from the generator origin, measured on the kit's own cells.
proc outline {type w l} {
    if {$type eq "nfet"} {
        set ring_y [expr {$w / 2.0 + 0.715}]
        set chan_lo [expr {-$w / 2.0 - 0.155}]
        set gate_y [expr {$chan_lo + $w + 0.275}]
    } else {
        set ring_y [expr {$w / 2.0 + 0.74}]
        set chan_lo [expr {-$w / 2.0 - 0.18}]
        set gate_y [expr {$chan_lo + $w + 0.32}]
    }
    dict set o ring_x  [expr {$l / 2.0 + 0.8}]
    dict set o ring_y  $ring_y
    dict set o chan_lo $chan_lo
    dict set o gate_y  $gate_y
    dict set o sd_x    [expr {$l / 2.0 + 0.145}]
    dict set o body_x  [expr {$l / 2.0 + 0.715}]
    dict set o body_lo [expr {0.11 - $ring_y}]
    return $o
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

proc device_cell {type w l} {
    set name [format "moiret_%s_w%03d_l%03d" $type [expr {round($w * 100)}] [expr {round($l * 100)}]]
    if {![info exists ::device_drawn($name)]} {
        set ::device_drawn($name) 1
        load $name -silent
        set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
        dict set p w $w
        dict set p l $l
        dict set p botc 0
        dict set p viagl 100
        sky130::sky130_fd_pr__${type}_01v8_draw $p
    }
    return $name
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# A row is a list of devices {name type w l x gate left right flip}, where flip 1
# mirrors the device so that its ring metal1 is on the right. Each channel entry
# is {net level {vertical x ...} {track x ...}}; level 0 lies next to the devices.
# A second track of one net in a channel takes a suffix (VDD/above).
# Returns the top of the row.
proc row {cell ybase devices lower upper {gap 0.2}} {
    global track_pitch track_width stub_width via1_size via2_size

    foreach device $devices {
        lassign $device name type w l
        device_cell $type $w $l
    }
    load $cell

    set lower_levels 0
    foreach entry $lower { set lower_levels [expr {max($lower_levels, [lindex $entry 1] + 1)}] }
    set upper_levels 0
    foreach entry $upper { set upper_levels [expr {max($upper_levels, [lindex $entry 1] + 1)}] }

    set y0 [expr {$ybase + 0.35 + ($lower_levels - 1) * $track_pitch + 0.45}]
    set height 0
    foreach device $devices {
        lassign $device name type w l
        set height [expr {max($height, 2 * [dict get [outline $type $w $l] ring_y])}]
    }
    foreach entry $lower {
        lassign $entry net level
        set lower_y($net) [expr {$y0 - 0.45 - $level * $track_pitch}]
    }
    foreach entry $upper {
        lassign $entry net level
        set upper_y($net) [expr {$y0 + $height + 0.45 + $level * $track_pitch}]
    }

    # devices and their stubs
    set half [expr {$stub_width / 2.0}]
    foreach device $devices {
        lassign $device name type w l x gate left right flip
        set o [outline $type $w $l]
        set y [expr {$y0 + [dict get $o ring_y]}]
        box values [iu $x] [iu $y] [iu $x] [iu $y]
        if {$flip} {
            getcell [device_cell $type $w $l] h child 0 0
        } else {
            getcell [device_cell $type $w $l] child 0 0
        }
        identify $name

        set body [expr {$type eq "nfet" ? "VSS" : "VDD"}]
        set side [expr {$flip ? 1 : -1}]
        set sd_x [dict get $o sd_x]
        set terminals [list \
            $left [expr {$x - $sd_x}] [expr {$y + [dict get $o chan_lo] + 0.1}] \
            $right [expr {$x + $sd_x}] [expr {$y + [dict get $o chan_lo] + 0.1}] \
            $body [expr {$x + $side * [dict get $o body_x]}] [expr {$y + [dict get $o body_lo] + 0.1}]]
        foreach {net tx ty} $terminals {
            if {![info exists lower_y($net)]} { error "$cell $name: no lower track for $net" }
            rect metal1 [expr {$tx - $half}] [expr {$lower_y($net) - 0.16}] [expr {$tx + $half}] $ty
            lappend lower_stubs($net) $tx
        }
        if {![info exists upper_y($gate)]} { error "$cell $name: no upper track for $gate" }
        set gy [expr {$y + [dict get $o gate_y]}]
        rect metal1 [expr {$x - $half}] $gy [expr {$x + $half}] [expr {$upper_y($gate) + 0.16}]
        lappend upper_stubs($gate) $x
    }

    # tracks
    foreach channel {lower upper} {
        foreach entry [set $channel] {
            lassign $entry net level verticals reach
            set ty [set ${channel}_y($net)]
            set net [lindex [split $net /] 0]
            set stubs {}
            if {[info exists ${channel}_stubs($net)]} { set stubs [set ${channel}_stubs($net)] }
            set lo 1e9
            set hi -1e9
            foreach sx $stubs {
                rect metal1 [expr {$sx - $via1_size / 2.0}] [expr {$ty - 0.16}] [expr {$sx + $via1_size / 2.0}] [expr {$ty + 0.16}]
                square via1 $sx $ty $via1_size
                set lo [expr {min($lo, $sx - $via1_size / 2.0)}]
                set hi [expr {max($hi, $sx + $via1_size / 2.0)}]
            }
            foreach vx $verticals {
                foreach sx $stubs {
                    if {abs($vx - $sx) < 0.27} { error "$cell $net: via2 at $vx on the via1 at $sx" }
                }
                square via2 $vx $ty $via2_size
                lappend ::vertical_y($cell,$net,$vx) $ty
                set lo [expr {min($lo, $vx - 0.2)}]
                set hi [expr {max($hi, $vx + 0.2)}]
            }
            foreach rx $reach {
                set lo [expr {min($lo, $rx)}]
                set hi [expr {max($hi, $rx)}]
            }
            rect metal2 $lo [expr {$ty - $track_width / 2.0}] $hi [expr {$ty + $track_width / 2.0}]
            set ::track_y($cell,$net,$channel) $ty
        }
    }

    return [expr {$y0 + $height + 0.45 + ($upper_levels - 1) * $track_pitch + 0.35 + $gap}]
}

# A vertical runs between its outermost via2, or further to the given ends.
proc verticals {cell {ends {}}} {
    global vertical_width
    load $cell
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

set cell_half_width 6.9

load moiret_bitcell -silent
set cell_top [row moiret_bitcell 0 {
    {XMPG0 nfet 0.42 0.15 -5.825 WL BL  Q   0}
    {XMPD0 nfet 0.70 0.15 -3.675 QB Q   VSS 0}
    {XMPU0 pfet 0.42 0.30 -1.100 QB Q   VDD 0}
    {XMPU1 pfet 0.42 0.30  1.100 Q  VDD QB  1}
    {XMPD1 nfet 0.70 0.15  3.675 Q  VSS QB  1}
    {XMPG1 nfet 0.42 0.15  5.825 WL QB  BLB 1}
} {
    {Q   0 {-0.8}}
    {QB  0 {0.8}}
    {VSS 1 {1.6}}
    {BL  2 {-4.8}}
    {VDD 2 {-1.6}}
    {BLB 2 {4.8}}
} {
    {Q  0 {-0.8}}
    {QB 1 {0.8}}
    {WL 2 {} {-6.9 6.9}}
} 0]
verticals moiret_bitcell [dict create BL [list 0 $cell_top] BLB [list 0 $cell_top] \
    VDD [list 0 $cell_top] VSS [list 0 $cell_top]]
load moiret_bitcell
pin BL  metal3 -4.8 [expr {$cell_top / 2.0}] 1
pin BLB metal3  4.8 [expr {$cell_top / 2.0}] 2
pin WL  metal2 -6.6 $::track_y(moiret_bitcell,WL,upper) 3
pin VDD metal3 -1.6 [expr {$cell_top / 2.0}] 4
pin VSS metal3  1.6 [expr {$cell_top / 2.0}] 5

# ----------------------------------------------------------------------------
# Periphery, from the output latch up to the precharge
# ----------------------------------------------------------------------------

set top moiret_column
load $top -silent
set y 0

# output latch: buffer NMOS and storage NMOS
set y [row $top $y {
    {XOUT_XMLN0 nfet 0.42 0.15 -2.15 XB X   VSS 0}
    {XOUT_XMBN  nfet 1.00 0.15  0.00 XB Q   VSS 0}
    {XOUT_XMLN1 nfet 0.42 0.15  2.15 X  VSS XB  1}
} {
    {X   0 {-4.0}}
    {XB  0 {4.0}}
    {Q   1 {-2.4 2.4}}
    {VSS 2 {1.6}}
} {
    {XB 0 {4.0}}
    {X  1 {-4.0}}
}]

# output latch: sense node inverters and write stacks, NMOS
set y [row $top $y {
    {XOUT_XMSN0 nfet 0.84 0.15 -5.375 SO   VSS SON  0}
    {XOUT_XMD0  nfet 2.00 0.15 -3.225 SON  X   N0   0}
    {XOUT_XME0  nfet 2.00 0.15 -1.075 SAE  N0  VSS  0}
    {XOUT_XME1  nfet 2.00 0.15  1.075 SAE  VSS N1   0}
    {XOUT_XMD1  nfet 2.00 0.15  3.225 SOBN N1  XB   1}
    {XOUT_XMSN1 nfet 0.84 0.15  5.375 SOB  SOBN VSS 1}
} {
    {SON  0 {-4.8}}
    {X    0 {-4.0}}
    {N0   0 {}}
    {N1   0 {}}
    {XB   0 {4.0}}
    {SOBN 0 {4.8}}
    {VSS  1 {1.6}}
} {
    {SO   0 {-3.2}}
    {SAE  0 {-0.8 0.8}}
    {SOB  0 {3.2}}
    {SON  1 {-4.8}}
    {SOBN 1 {4.8}}
}]

# output latch: PMOS
set y [row $top $y {
    {XOUT_XMSP0 pfet 0.84 0.15 -4.10 SO  SON VDD  0}
    {XOUT_XMLP0 pfet 1.26 0.15 -2.05 XB  VDD X    0}
    {XOUT_XMBP  pfet 3.00 0.15  0.00 XB  Q   VDD  0}
    {XOUT_XMLP1 pfet 1.26 0.15  2.05 X   XB  VDD  1}
    {XOUT_XMSP1 pfet 0.84 0.15  4.10 SOB VDD SOBN 1}
} {
    {X    0 {-4.0}}
    {XB   0 {4.0}}
    {SON  1 {-4.8}}
    {Q    1 {-2.4 2.4}}
    {SOBN 1 {4.8}}
    {VDD  2 {-1.6}}
} {
    {SO  0 {-3.2}}
    {SOB 0 {3.2}}
    {XB  1 {4.0}}
    {X   2 {-4.0}}
}]

# sense amplifier: reset devices, input pair and tail
# SO and SOB cross on neighbouring tracks between two VDD shields, so that
# SAE, ISO and PRE_B edges couple equally into both sense nodes.
set y [row $top $y {
    {XSENSE_XMRS0  pfet 0.42 0.15 -4.60 PRE_B VDD  SO   0}
    {XSENSE_XMN0   nfet 2.00 0.15 -2.15 SOB   SO   TAIL 0}
    {XSENSE_XMTAIL nfet 2.00 0.15  0.00 SAE   TAIL VSS  0}
    {XSENSE_XMN1   nfet 2.00 0.15  2.15 SO    TAIL SOB  1}
    {XSENSE_XMRS1  pfet 0.42 0.15  4.60 PRE_B SOB  VDD  1}
} {
    {SO   0 {-3.2}}
    {TAIL 0 {}}
    {SOB  0 {3.2}}
    {VSS  1 {1.6}}
    {VDD  2 {-1.6}}
} {
    {SAE        0 {-0.8 0.8}}
    {VDD/below  1 {-1.6} {-3.6 3.6}}
    {SOB        2 {3.2}}
    {SO         3 {-3.2}}
    {VDD/above  4 {-1.6} {-3.6 3.6}}
    {PRE_B      5 {-0.8 0.8}}
}]

# sense amplifier: isolation, restoring loads and equalizer
set y [row $top $y {
    {XSENSE_XMISO0 pfet 1.00 0.15 -4.250 ISO   SO  BL   0}
    {XSENSE_XMP0   pfet 0.84 0.30 -2.125 SOB   VDD SO   0}
    {XSENSE_XMREQ  pfet 0.42 0.15  0.000 PRE_B SO  SOB  0}
    {XSENSE_XMP1   pfet 0.84 0.30  2.125 SO    SOB VDD  1}
    {XSENSE_XMISO1 pfet 1.00 0.15  4.250 ISO   BLB SOB  1}
} {
    {SO  0 {-3.2}}
    {SOB 0 {3.2}}
    {VDD 1 {-1.6}}
    {BL  2 {-4.8}}
    {BLB 2 {4.8}}
} {
    {ISO        0 {}}
    {VDD/below  1 {-1.6} {-3.6 3.6}}
    {SO         2 {-3.2}}
    {SOB        3 {3.2}}
    {VDD/above  4 {-1.6} {-3.6 3.6}}
    {PRE_B      5 {-0.8 0.8}}
}]
set iso_y $::track_y($top,ISO,upper)

# write driver
set y [row $top $y {
    {XWRITE_XMD0 nfet 1.50 0.15 -5.90 DB  BL  N0  0}
    {XWRITE_XME0 nfet 1.50 0.15 -3.75 WEN N0  VSS 0}
    {XWRITE_XMDN nfet 0.42 0.15 -1.60 D   DB  VSS 0}
    {XWRITE_XMDP pfet 0.84 0.15  0.85 D   DB  VDD 0}
    {XWRITE_XME1 nfet 1.50 0.15  3.30 WEN VSS N1  0}
    {XWRITE_XMD1 nfet 1.50 0.15  5.45 D   N1  BLB 0}
} {
    {N0  0 {}}
    {DB  0 {-2.4}}
    {N1  0 {}}
    {VSS 1 {1.6}}
    {BL  2 {-4.8}}
    {VDD 2 {-1.6}}
    {BLB 2 {4.8}}
} {
    {WEN 0 {}}
    {DB  1 {-2.4}}
    {D   1 {}}
}]
set wen_y $::track_y($top,WEN,upper)
set d_y $::track_y($top,D,upper)

# precharge and equalize
set y [row $top $y {
    {XPRE_XMPRE0 pfet 1.00 0.15 -2.05 PRE_B VDD BL  0}
    {XPRE_XMEQ   pfet 0.84 0.15  0.00 PRE_B BL  BLB 0}
    {XPRE_XMPRE1 pfet 1.00 0.15  2.05 PRE_B BLB VDD 1}
} {
    {BL  0 {-4.8}}
    {BLB 0 {4.8}}
    {VDD 1 {-1.6}}
} {
    {PRE_B 0 {-0.8 0.8}}
}]
set array_y $y

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

load $top
for {set i 0} {$i < 16} {incr i} {
    set cy [expr {$array_y + $i * $cell_top}]
    box values 0 [iu $cy] 0 [iu $cy]
    getcell moiret_bitcell child 0 0
    identify XCELL$i
}

# The rail and bitline verticals end where the array's own begin.
verticals $top [dict create BL [list $array_y $array_y] BLB [list $array_y $array_y] \
    VDD [list 0 $array_y] VSS [list 0 $array_y]]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

load $top
set wl_y $::track_y(moiret_bitcell,WL,upper)
for {set i 0} {$i < 16} {incr i} {
    set ty [expr {$array_y + $i * $cell_top + $wl_y}]
    rect metal2 [expr {-$cell_half_width}] [expr {$ty - 0.16}] [expr {0.5 - $cell_half_width}] [expr {$ty + 0.16}]
    pin WL$i metal2 [expr {0.25 - $cell_half_width}] $ty [expr {$i + 1}]
}
pin PRE_B metal3  0.8 [lindex $::vertical_y($top,PRE_B,0.8) end] 17
pin WEN   metal2  0.0 $wen_y 18
pin D     metal2  2.0 $d_y 19
pin SAE   metal3 -0.8 [lindex $::vertical_y($top,SAE,-0.8) 0] 20
pin ISO   metal2  0.0 $iso_y 21
pin Q     metal3  2.4 [lindex $::vertical_y($top,Q,2.4) 0] 22
pin VDD   metal3 -1.6 [expr {$array_y / 2.0}] 23
pin VSS   metal3  1.6 [expr {$array_y / 2.0}] 24

# bitline names for benches that probe the pair
tag BL  metal3 -4.8 [expr {$array_y - 1.0}]
tag BLB metal3  4.8 [expr {$array_y - 1.0}]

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
