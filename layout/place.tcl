# ------------------------------------------------------------------
# place.tcl  device rows and channel wiring for Magic
# ------------------------------------------------------------------
# A block is two device rows, P above N. Each row sends its drains,
# sources and body taps into its outer channel and its gates into the
# shared middle channel: T above row P, M between the rows, B below
# row N. Every net gets one metal3 track in each channel it reaches,
# devices reach tracks on metal2 and channels are joined on metal4.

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
set riser_pitch    0.8

array set cells   {}
array set pins    {}
set instances     {}
set risers        {}

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
               [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# via pad centred on x y, between metal n and n+1
proc via {n x y} {
    global via_pad via_cut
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

# Width and height of a device cell, taps included
proc device_size {model w l nf} {
    global tap_height tap_gap
    lassign [device_cell $model $w $l $nf] name bbox
    lassign $bbox x1 y1 x2 y2
    return [list [expr {$x2 - $x1 + 1.2}] [expr {$y2 - $y1 + $tap_gap + $tap_height}]]
}

# Place one device with its origin at x y and record its pins. nets is
# {drain source gate body}. Fingers alternate drain and source from the
# left, so the outer strips are drains.
proc device {inst model w l nf x y nets} {
    global pins instances tap_height tap_gap
    lassign [device_cell $model $w $l $nf] name bbox sdx sdy gx gy finger narrow
    lassign $nets drain source gate body
    load $::top_cell
    box values 0 0 0 0
    getcell $name child 0 0 parent $x $y
    identify $inst
    lappend instances $inst

    set pitch [expr {$l + 0.38}]
    if {$model eq "sg13_lv_pmos"} {
        set outer T
        set side 1
    } else {
        set outer B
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
    lappend pins(M,$gate) [list gate $gates]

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
    set bx [expr {$left + 0.16}]
    set by [expr {($t1 + $t2) / 2.0}]
    via 1 $bx $by
    lappend pins($outer,$body) [list $bx $by]
}

# ------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------
# Draw one channel: tracks in the given order, from y0 in direction
# step, and a metal2 stub from every pin to its track. Returns the
# track positions as a list of net y pairs.
proc channel {name order y0 step} {
    global pins track_width track_pitch stub_width
    set hw [expr {$track_width / 2.0}]
    set sw [expr {$stub_width / 2.0}]
    set used {}
    set tracks {}
    set index 0
    foreach net $order {
        if {![info exists pins($name,$net)]} {
            error "net $net has no pin in channel $name"
        }
        set ty [expr {$y0 + $step * $index * $track_pitch}]
        incr index
        set xs {}
        foreach pin $pins($name,$net) {
            if {[lindex $pin 0] eq "gate"} {
                set pin [free_gate [lindex $pin 1] $used $net]
            }
            lassign $pin px py
            lappend used [list $px $net]
            rect metal2 [expr {$px - $sw}] $py [expr {$px + $sw}] $ty
            via 2 $px $ty
            lappend xs $px
        }
        set xmin [tcl::mathfunc::min {*}$xs]
        set xmax [tcl::mathfunc::max {*}$xs]
        rect metal3 [expr {$xmin - $hw}] [expr {$ty - $hw}] [expr {$xmax + $hw}] [expr {$ty + $hw}]
        lappend tracks [list $net $ty $xmin $xmax]
    }
    return $tracks
}

# Pick the gate contact that keeps clear of every stub of another net
# already in the channel.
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

# Join the tracks of each net that reaches several channels with a
# metal4 riser near the middle of its tracks.
proc risers {tracklists} {
    global risers riser_pitch track_width
    set hw [expr {$track_width / 2.0}]
    array set found {}
    foreach tracks $tracklists {
        foreach track $tracks {
            lappend found([lindex $track 0]) $track
        }
    }
    foreach net [lsort [array names found]] {
        set list $found($net)
        if {[llength $list] < 2} {continue}
        set lo {}
        set hi {}
        set ys {}
        foreach track $list {
            lassign $track n ty xmin xmax
            lappend lo $xmin
            lappend hi $xmax
            lappend ys $ty
        }
        set centre [expr {([tcl::mathfunc::max {*}$lo] + [tcl::mathfunc::min {*}$hi]) / 2.0}]
        set rx [free_riser $centre]
        lappend risers $rx
        foreach track $list {
            lassign $track n ty xmin xmax
            rect metal3 [expr {min($rx, $xmin) - $hw}] [expr {$ty - $hw}] \
                        [expr {max($rx, $xmax) + $hw}] [expr {$ty + $hw}]
            via 3 $rx $ty
        }
        rect metal4 [expr {$rx - $hw}] [tcl::mathfunc::min {*}$ys] \
                    [expr {$rx + $hw}] [tcl::mathfunc::max {*}$ys]
    }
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

# Label a port on its metal3 track, at the left end
proc port_label {tracks net name} {
    foreach track $tracks {
        lassign $track n ty xmin xmax
        if {$n eq $net} {
            box values [snap $xmin] [snap $ty] [snap $xmin] [snap $ty]
            label $name c metal3
            return
        }
    }
    error "port $name has no track"
}
