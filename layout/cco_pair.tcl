# ------------------------------------------------------------------
# cco_pair.tcl  common-centroid layout of the CCO pair
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Sizes (total width, length, fingers), as in circuits/cco_pair.sp;
# tails and cascodes are drawn as two halves of the fingers given
# ------------------------------------------------------------------
set tail        {34.0 1.0  17}
set cascode     {56.0 0.5  17}
set stage_p     {30.6 0.3  1}
set stage_n     {15.3 0.3  1}
set shift_n     {2.0  0.13 1}
set shift_p     {0.3  0.3  1}
set buffer_p    {1.2  0.13 1}
set buffer_n    {0.6  0.13 1}

set well_space  1.9
set top_cell    cco_pair
set output      build/layout/cco_pair.gds

source [file join [file dirname [info script]] place.tcl]

# ------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------
# Ring P (nets ending in p) and ring M (ending in m) are interdigitated
# stage by stage as M5 P1 P2 M4 M3, tails, P3 P4 M2 M1 P5. Ring M is the
# mirror image of ring P, so both rings see the same wiring, and the
# stage centroids of the two rings lie 0.2 column either side of the
# centre. Each tail and cascode is split in two halves placed P M M P.
# Outer strips take the supply side of every device.

proc stage {k r} {
    set in n$k$r
    set out n[expr {$k % 5 + 1}]$r
    set supply [expr {$r eq "p" ? "INP" : "INM"}]
    return [list \
        [list xp$k$r sg13_lv_pmos {*}$::stage_p [list $supply $out $in $supply]] \
        [list xn$k$r sg13_lv_nmos {*}$::stage_n [list VSS $out $in VSS]]]
}

# An odd finger count splits unevenly, with the larger half of ring P
# on the right and that of ring M on the left.
proc half {spec r half} {
    lassign $spec w l nf
    set small [expr {$nf / 2}]
    set fingers [expr {($r eq "p") == ($half eq "a") ? $small : $nf - $small}]
    return [list [expr {$w * $fingers / double($nf)}] $l $fingers]
}

proc tail_half {r half} {
    return [list [list xpt$r$half sg13_lv_pmos {*}[half $::tail $r $half] [list VDD t$r VBP VDD]] {}]
}

proc cascode_half {r half} {
    set supply [expr {$r eq "p" ? "INP" : "INM"}]
    return [list [list xpc$r$half sg13_lv_pmos {*}[half $::cascode $r $half] [list t$r $supply VBPC VDD]] {}]
}

# level shifter and buffer of one ring, in three columns
proc shifter {r} {
    set ck [expr {$r eq "p" ? "CKP" : "CKM"}]
    return [list \
        [list [list xpa$r sg13_lv_pmos {*}$::shift_p [list VDD la$r lb$r VDD]] \
              [list xla$r sg13_lv_nmos {*}$::shift_n [list la$r VSS n1$r VSS]]] \
        [list [list xpb$r sg13_lv_pmos {*}$::shift_p [list VDD lb$r la$r VDD]] \
              [list xlb$r sg13_lv_nmos {*}$::shift_n [list lb$r VSS n2$r VSS]]] \
        [list [list xpo$r sg13_lv_pmos {*}$::buffer_p [list VDD $ck la$r VDD]] \
              [list xno$r sg13_lv_nmos {*}$::buffer_n [list VSS $ck la$r VSS]]]]
}

set columns [concat \
    [shifter p] \
    [list [stage 5 m] [stage 1 p] [stage 2 p] [stage 4 m] [stage 3 m]] \
    [list [tail_half p a] [tail_half m a] [cascode_half p a] [cascode_half m a]] \
    [list [cascode_half m b] [cascode_half p b] [tail_half m b] [tail_half p b]] \
    [list [stage 3 p] [stage 4 p] [stage 2 m] [stage 1 m] [stage 5 p]] \
    [lreverse [shifter m]]]

# ------------------------------------------------------------------
# Tracks, nearest the row first
# ------------------------------------------------------------------
# Each ring keeps its own side of every channel, with supply or bias
# tracks between the two. Ring P is nearer its row in T and M, ring M
# in B, which evens out the stub lengths of the two rings. The level
# shifter nets of the two rings lie at opposite ends, so they share
# the tracks nearest each row and keep their risers short; the shifter
# fails to flip with about 20 fF on la and lb.
set ring_p   {n1p n2p n3p n4p n5p}
set ring_m   {n5m n4m n3m n2m n1m}
set local    {lap lam lbp lbm CKP CKM}
set order_t  [concat $local $ring_p tp INP VDD INM tm $ring_m]
set order_m  [concat lap lam lbp lbm $ring_p VBP VBPC $ring_m]
set order_b  [concat $local [lreverse [concat $ring_p VSS $ring_m]]]

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
set p_top 0
set p_bottom 0
set n_top 0
set n_bottom 0
foreach column $columns {
    foreach spec $column row {p n} {
        if {$spec eq {}} {continue}
        lassign $spec inst model w l nf
        lassign [lindex [device_cell $model $w $l $nf] 1] x1 y1 x2 y2
        if {$row eq "p"} {
            set p_top [expr {max($p_top, $y2 + $tap_gap + $tap_height)}]
            set p_bottom [expr {min($p_bottom, $y1)}]
        } else {
            set n_top [expr {max($n_top, $y2)}]
            set n_bottom [expr {min($n_bottom, $y1 - $tap_gap - $tap_height)}]
        }
    }
}

proc place_rows {n_row} {
    global columns well_space
    set x 0
    set index 0
    foreach column $columns {
        set mirror [expr {[incr index] > [llength $columns] / 2 ? -1 : 1}]
        set width 0
        foreach spec $column {
            if {$spec eq {}} {continue}
            lassign $spec inst model w l nf
            lassign [lindex [device_cell $model $w $l $nf] 1] x1 y1 x2 y2
            set width [expr {max($width, $x2 - $x1 + 1.22)}]
        }
        # single gates of a P and an N device would meet in the middle
        # channel, so they are pulled apart, mirrored in the right half
        set offset 0
        if {[llength [lindex $column 1]] && [lindex $column 0 4] == 1 && [lindex $column 1 4] == 1} {
            set offset 0.5
        }
        set width [expr {$width + 2 * $offset}]
        set offset [expr {$offset * $mirror}]
        set centre [snap [expr {$x + $width / 2.0 + 0.6}]]
        foreach spec $column y [list 0 $n_row] shift [list [expr {-$offset}] $offset] {
            if {$spec eq {}} {continue}
            device {*}[lrange $spec 0 4] [snap [expr {$centre + $shift}]] $y [lindex $spec 5]
        }
        set x [expr {$x + $width + $well_space}]
    }
}

# plan the middle channel first, since its depth sets the N row
set dry 1
place_rows 0
set plan [list [list T 0 1 $order_t] [list M 0 -1 $order_m] [list B 0 -1 $order_b]]
set m_depth [depth [wire $plan $local] M]
reset
set dry 0

set t_start [expr {$p_top + $row_margin}]
set m_start [expr {$p_bottom - $row_margin}]
set n_row   [snap [expr {$m_start - $m_depth - $row_margin - $n_top}]]
set b_start [expr {$n_row + $n_bottom - $row_margin}]

load $top_cell
place_rows $n_row

# ------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------
set tracks [wire [list [list T $t_start 1 $order_t] [list M $m_start -1 $order_m] \
                       [list B $b_start -1 $order_b]] $local]

port_label $tracks INP INP
port_label $tracks INM INM
port_label $tracks CKP CKP
port_label $tracks CKM CKM
port_label $tracks VBP VBP
port_label $tracks VBPC VBPC
port_label $tracks VDD VDD
port_label $tracks VSS VSS

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------
select top cell
puts "cco_pair: [llength $instances] devices, box [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
