# ------------------------------------------------------------------
# place.tcl  device rows and channel wiring for Magic
# ------------------------------------------------------------------
# Devices sit in rows, P above N, with a third NMOS row below in the
# DAC. A row sends its drains, sources and body taps into its outer
# channel and its gates into the channel on its inner side. Each net
# gets a metal3 track in every channel it reaches, devices reach the
# tracks on metal2, and channels are joined on metal4.

units microns
drc off

set grid           0.005
set track_pitch    0.8
set track_width    0.3
set stub_width     0.2
set via_pad        0.3
set via_cut        0.2
set tap_height     0.5
set tap_gap        0.6
set row_margin     1.0
set riser_pitch    2.0

array set cells   {}
array set pins    {}
set instances     {}
set risers        {}

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# With dry set, nothing is drawn: pins and tracks are only planned.
set dry 0

proc reset {} {
    global pins risers instances
    array unset pins
    set risers {}
    set instances {}
}

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} {return}
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
               [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# via pad centred on x y, between metal n and n+1
proc via {n x y} {
    global via_pad via_cut
    if {$::dry} {return}
    set h [expr {$via_pad / 2.0}]
    set c [expr {$via_cut / 2.0}]
    rect metal$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal[expr {$n + 1}] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
# Generate a kit device and read its terminal positions from its own
# port labels. The gate contact faces the middle channel. Returns the
# name of the generated cell.
proc device_cell {model w l nf} {
    global cells
    set key "$model/$w/$l/$nf"
    if {[info exists cells($key)]} {return $cells($key)}
    set finger [snap [expr {$w / $nf}]]
    # strip vias keep to the far end, clear of the gate bar
    if {$model eq "sg13_lv_pmos"} {
        set contacts {topc 0 botc 1 viasrc +80 viadrn +80}
    } else {
        set contacts {topc 1 botc 0 viasrc -80 viadrn -80}
    }
    # the kit's strip vias crowd the gate contact under 0.58 um fingers,
    # so narrow strips get their own via beyond the diffusion
    set narrow [expr {$finger < 0.58}]
    if {$narrow} {lappend contacts viasrc 0 viadrn 0}
    set name [magic::gencell_makecell sg13g2::$model w $finger l $l nf $nf \
                  {*}$contacts conn_gates 1 guard 0]
    load $name
    select top cell
    set bbox [box values]
    findlabel [expr {$nf == 1 ? "D" : "D0"}]
    set first [box values]
    findlabel G
    set gate [box values]
    set cells($key) [list $name $bbox [lindex $first 0] [lindex $first 1] \
                         [lindex $gate 0] [lindex $gate 1] $finger $narrow]
    return $cells($key)
}

# Place one device with its origin at x y and record its pins. nets is
# {drain source gate body}. Fingers alternate drain and source from the
# left, so the outer strips are drains. A third row names its own outer
# and gate channels.
proc device {inst model w l nf x y nets {outer ""} {inner M}} {
    global pins instances tap_height tap_gap
    lassign [device_cell $model $w $l $nf] name bbox sdx sdy gx gy finger narrow
    lassign $nets drain source gate body
    if {!$::dry} {
        load $::top_cell
        box values 0 0 0 0
        getcell $name child 0 0 parent $x $y
        identify $inst
    }
    lappend instances $inst

    set pitch [expr {$l + 0.38}]
    if {$model eq "sg13_lv_pmos"} {
        if {$outer eq ""} {set outer T}
        set side 1
    } else {
        if {$outer eq ""} {set outer B}
        set side -1
    }

    # strips to the outer channel
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + $sdx + $i * $pitch}]
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        set sy [expr {$y + $sdy}]
        if {$narrow} {
            set vy [expr {$sy + $side * ($finger / 2.0 + 0.4)}]
            rect metal1 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] $vy
            via 1 $sx $vy
            set sy $vy
        }
        lappend pins($outer,$net) [list $sx $sy]
    }

    # gate fingers to the middle channel, one contact each
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [list [expr {$x + $gx + $i * $pitch}] [expr {$y + $gy}]]
    }
    lappend pins($inner,$gate) [list gate $gates]

    # body tap strip beyond the diffusion, with its own well for a PMOS
    lassign $bbox x1 y1 x2 y2
    set edge [expr {$side > 0 ? $y + $y2 : $y + $y1}]
    set t1 [expr {$edge + $side * $tap_gap}]
    set t2 [expr {$t1 + $side * $tap_height}]
    set left [expr {$x + $x1 - 0.6}]
    set right [expr {$x + $x2}]
    if {$model eq "sg13_lv_pmos"} {
        rect ntap $left $t1 $right $t2
        rect ntapc [expr {$left + 0.07}] [expr {$t1 + $side * 0.07}] \
                   [expr {$right - 0.07}] [expr {$t2 - $side * 0.07}]
        rect nwell [expr {$left - 0.31}] [expr {$y + $y1}] [expr {$right + 0.31}] \
                   [expr {$t2 + 0.31}]
    } else {
        rect ptap $left $t1 $right $t2
        rect ptapc [expr {$left + 0.07}] [expr {$t1 + $side * 0.07}] \
                   [expr {$right - 0.07}] [expr {$t2 - $side * 0.07}]
    }
    rect metal1 $left $t1 $right $t2

    # Devices over 20 um get a tap down the left side too, because
    # LU.a allows 20 um from a tie.
    if {$y2 - $y1 > 20} {
        set far [expr {$side > 0 ? $y + $y1 + 0.5 : $y + $y2 - 0.5}]
        set inner [expr {$left + 0.4}]
        if {$model eq "sg13_lv_pmos"} {
            rect ntap $left $far $inner $t1
            rect ntapc [expr {$left + 0.07}] [expr {$far + $side * 0.07}] [expr {$inner - 0.07}] $t1
        } else {
            rect ptap $left $far $inner $t1
            rect ptapc [expr {$left + 0.07}] [expr {$far + $side * 0.07}] [expr {$inner - 0.07}] $t1
        }
        rect metal1 $left $far $inner $t1
    }
    set bx [expr {$left + 0.16}]
    set by [expr {($t1 + $t2) / 2.0}]
    via 1 $bx $by
    lappend pins($outer,$body) [list $bx $by]
}

# ------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------
# Wire every channel of plan, a list of {name y0 step order}. Tracks
# go in the given order outward from y0 (step +1 up, -1 down). A net
# in share (all nets by default) whose span in a channel clears every
# span on an earlier track, by the track pitch, shares that track.
# Returns the tracks as a list of {channel net y xmin xmax}.
proc wire {plan {share *}} {
    global pins track_width track_pitch stub_width risers
    set hw [expr {$track_width / 2.0}]
    set sw [expr {$stub_width / 2.0}]

    # fixed pins first, then a clear gate contact for each gate
    foreach channel $plan {
        lassign $channel name y0 step order
        set used {}
        foreach net $order {
            if {![info exists pins($name,$net)]} {
                error "net $net has no pin in channel $name"
            }
            foreach pin $pins($name,$net) {
                if {[lindex $pin 0] ne "gate"} {lappend used [list [lindex $pin 0] $net]}
            }
        }
        foreach net $order {
            set resolved {}
            foreach pin $pins($name,$net) {
                if {[lindex $pin 0] eq "gate"} {
                    set pin [free_gate [lindex $pin 1] $used $net]
                    lappend used [list [lindex $pin 0] $net]
                }
                lappend resolved $pin
            }
            set placed($name,$net) $resolved
            set xs {}
            foreach pin $resolved {lappend xs [lindex $pin 0]}
            set span($name,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            lappend reach($net) $name
        }
    }

    # a metal4 riser for each net in several channels
    foreach net [lsort [array names reach]] {
        if {[llength $reach($net)] < 2} {continue}
        set lo {}
        set hi {}
        foreach name $reach($net) {
            lappend lo [lindex $span($name,$net) 0]
            lappend hi [lindex $span($name,$net) 1]
        }
        set rx [free_riser [expr {([tcl::mathfunc::max {*}$lo] + [tcl::mathfunc::min {*}$hi]) / 2.0}]]
        lappend risers $rx
        set riser($net) $rx
        foreach name $reach($net) {
            lassign $span($name,$net) a b
            set span($name,$net) [list [expr {min($a, $rx)}] [expr {max($b, $rx)}]]
        }
    }

    # tracks
    set tracks {}
    foreach channel $plan {
        lassign $channel name y0 step order
        set slots {}
        foreach net $order {
            lassign $span($name,$net) a b
            set slot 0
            foreach taken $slots {
                set clear 1
                foreach range $taken {
                    if {$a < [lindex $range 1] + $track_pitch && $b > [lindex $range 0] - $track_pitch} {
                        set clear 0
                    }
                }
                if {$clear && ($share eq "*" || $net in $share)} {break}
                incr slot
            }
            if {$slot == [llength $slots]} {
                lappend slots [list [list $a $b]]
            } else {
                lset slots $slot [concat [lindex $slots $slot] [list [list $a $b]]]
            }
            set ty [expr {$y0 + $step * $slot * $track_pitch}]
            foreach pin $placed($name,$net) {
                lassign $pin px py
                rect metal2 [expr {$px - $sw}] $py [expr {$px + $sw}] $ty
                via 2 $px $ty
            }
            # a lone pin still needs the minimum metal3 area
            set extra [expr {max(0, 0.25 - ($b - $a)) / 2.0}]
            rect metal3 [expr {$a - $hw - $extra}] [expr {$ty - $hw}] \
                        [expr {$b + $hw + $extra}] [expr {$ty + $hw}]
            lappend tracks [list $name $net $ty $a $b]
        }
    }

    # risers
    foreach net [array names riser] {
        set rx $riser($net)
        set ys {}
        foreach track $tracks {
            lassign $track name n ty
            if {$n ne $net} {continue}
            via 3 $rx $ty
            lappend ys $ty
        }
        rect metal4 [expr {$rx - $hw}] [tcl::mathfunc::min {*}$ys] \
                    [expr {$rx + $hw}] [tcl::mathfunc::max {*}$ys]
    }
    return $tracks
}

# Pick the gate contact that keeps clear of every stub of another net
# in the channel.
proc free_gate {gates used net} {
    foreach gate $gates {
        set clear 1
        foreach stub $used {
            lassign $stub sx snet
            if {$snet ne $net && abs($sx - [lindex $gate 0]) < 0.6} {set clear 0}
        }
        if {$clear} {return $gate}
    }
    error "no free gate contact for $net"
}

proc free_riser {x} {
    global risers riser_pitch
    for {set k 0} {$k < 400} {incr k} {
        set candidate [snap [expr {$x + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $riser_pitch}]]
        set clear 1
        foreach rx $risers {
            if {abs($rx - $candidate) < $riser_pitch - 0.01} {set clear 0}
        }
        if {$clear} {return $candidate}
    }
    error "no room for a riser near $x"
}

# Depth of a channel once wired
proc depth {tracks name} {
    set ys {}
    foreach track $tracks {
        if {[lindex $track 0] eq $name} {lappend ys [lindex $track 2]}
    }
    return [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
}

# Label a port on its metal3 track, at the left end
proc port_label {tracks net name} {
    foreach track $tracks {
        lassign $track channel n ty xmin xmax
        if {$n eq $net} {
            box values [snap $xmin] [snap $ty] [snap $xmin] [snap $ty]
            label $name c metal3
            return
        }
    }
    error "port $name has no track"
}
