# ------------------------------------------------------------------
# dac.tcl  layout of the eight-unit DAC array
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Sizes (total width, length, fingers), as in circuits/dac.sp
# ------------------------------------------------------------------
set source      {3.6  6.0  3}
set cascode     {3.0  1.0  3}
set switch      {0.5  0.13 1}
set park        {0.5  0.13 1}
set nor_p       {1.0  0.13 1}
set nor_n       {0.6  0.13 1}

# park driver
set input       {2.0  0.5  1}
set amp_tail    {3.6  6.0  3}
set load        {1.0  0.5  1}
set drive       {8.0  0.3  2}
set sink        {7.2  6.0  6}
set miller      {18.0 18.0}
set nulling     {0.5  20.0}
set nulling_gds build/layout/dac_nulling.gds
set decouple    {26.0 26.0}

set well_space  1.9
set order       {0 4 1 5 6 2 7 3}
set top_cell    dac
set output      build/layout/dac.gds

source [file join [file dirname [info script]] place.tcl]

# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------
# The unit sources form one row at a single pitch, with a dummy source
# at each end. Units are placed in the order 0 4 1 5 6 2 7 3, so the
# units of rising and of falling edges share one centroid. Above each
# source sit its cascode, switches and park select.

proc unit_devices {k} {
    set p [list \
        [list xnrp1_$k sg13_lv_pmos {*}$::nor_p [list mid$k VDD TP$k VDD]] \
        [list xnrp2_$k sg13_lv_pmos {*}$::nor_p [list tv$k mid$k TM$k VDD]]]
    set n [list \
        [list xcas_$k  sg13_lv_nmos {*}$::cascode [list c$k s$k VBNC VSS]] \
        [list xswp_$k  sg13_lv_nmos {*}$::switch  [list INP c$k TP$k VSS]] \
        [list xswm_$k  sg13_lv_nmos {*}$::switch  [list INM c$k TM$k VSS]] \
        [list xswv_$k  sg13_lv_nmos {*}$::park    [list park c$k tv$k VSS]] \
        [list xnrn1_$k sg13_lv_nmos {*}$::nor_n   [list tv$k VSS TP$k VSS]] \
        [list xnrn2_$k sg13_lv_nmos {*}$::nor_n   [list tv$k VSS TM$k VSS]]]
    return [list $p $n]
}

proc width_of {spec} {
    lassign $spec inst model w l nf
    lassign [lindex [device_cell $model $w $l $nf] 1] x1 y1 x2 y2
    return [expr {$x2 - $x1 + 1.22}]
}

proc height_of {spec} {
    lassign $spec inst model w l nf
    return [lindex [device_cell $model $w $l $nf] 1]
}

# pitch of the source row: one source, or the devices above it
set pitch [expr {[width_of [list x sg13_lv_nmos {*}$source]] + $well_space}]
foreach row [unit_devices 0] {
    set sum 0
    foreach spec $row {set sum [expr {$sum + [width_of $spec] + $well_space}]}
    set pitch [expr {max($pitch, $sum)}]
}
set pitch [snap $pitch]

proc place_rows {n_row s_row} {
    global order pitch well_space source
    set slots [concat dummy_left $order dummy_right]
    set slot 0
    foreach unit $slots {
        set x0 [expr {$slot * $pitch}]
        incr slot
        set centre [snap [expr {$x0 + $pitch / 2.0}]]
        # A dummy is the one source finger next to the array, where the
        # inner finger of a full three-finger dummy would stand.
        if {[string match dummy* $unit]} {
            lassign $source w l nf
            set step [expr {($l + 0.38) * ($nf - 1) / 2.0}]
            set side [expr {$unit eq "dummy_left" ? 1 : -1}]
            device x$unit sg13_lv_nmos [expr {$w / $nf}] $l 1 [snap [expr {$centre + $side * $step}]] \
                $s_row {VSS VSS VSS VSS} C B
            continue
        }
        device xsrc_$unit sg13_lv_nmos {*}$source $centre $s_row [list s$unit VSS VBN VSS] C B
        lassign [unit_devices $unit] p_row n_row_devices
        set x $x0
        set centres {}
        foreach spec $n_row_devices {
            set w [width_of $spec]
            lappend centres [snap [expr {$x + $w / 2.0 + 0.6}]]
            device {*}[lrange $spec 0 4] [lindex $centres end] $n_row [lindex $spec 5]
            set x [expr {$x + $w + $well_space}]
        }

        # PMOS gates fall between the NMOS gates below them
        foreach spec $p_row gap {1 3} {
            set centre [snap [expr {([lindex $centres $gap] + [lindex $centres $gap+1]) / 2.0}]]
            device {*}[lrange $spec 0 4] $centre 0 [lindex $spec 5]
        }
    }
    return [place_driver [expr {$slot * $pitch}] $n_row $s_row]
}

# The park driver follows the right dummy: its long-channel tail and
# sink in the source row, the input quad below its loads and output
# device, and both MIM capacitors above the top channel.
proc driver_devices {} {
    set p [list \
        [list xpla sg13_lv_pmos {*}$::load  {pa VDD pb VDD}] \
        [list xplb sg13_lv_pmos {*}$::load  {pb VDD pb VDD}] \
        [list xpo  sg13_lv_pmos {*}$::drive {park VDD pa VDD}]]
    set n [list \
        [list xpia sg13_lv_nmos {*}$::input {pa pt INP VSS}] \
        [list xpib sg13_lv_nmos {*}$::input {pa pt INM VSS}] \
        [list xpic sg13_lv_nmos {*}$::input {pb pt park VSS}] \
        [list xpid sg13_lv_nmos {*}$::input {pb pt park VSS}]]
    set s [list \
        [list xpit sg13_lv_nmos {*}$::amp_tail {pt VSS VBN VSS}] \
        [list xps  sg13_lv_nmos {*}$::sink     {park VSS VBN VSS}]]
    return [list $p $n $s]
}

proc place_driver {x0 n_row s_row} {
    global well_space
    lassign [driver_devices] p n s
    set x $x0
    foreach spec $s {
        set w [width_of $spec]
        device {*}[lrange $spec 0 4] [snap [expr {$x + $w / 2.0 + 0.6}]] $s_row [lindex $spec 5] C B
        set x [expr {$x + $w + $well_space}]
    }
    set right $x
    set x $x0
    set centres {}
    foreach spec $n {
        set w [width_of $spec]
        lappend centres [snap [expr {$x + $w / 2.0 + 0.6}]]
        device {*}[lrange $spec 0 4] [lindex $centres end] $n_row [lindex $spec 5]
        set x [expr {$x + $w + $well_space}]
    }
    set x [expr {$x0 + 1.5}]
    foreach spec $p {
        set w [width_of $spec]
        device {*}[lrange $spec 0 4] [snap [expr {$x + $w / 2.0 + 0.6}]] 0 [lindex $spec 5]
        set x [expr {$x + $w + $well_space}]
    }
    return [expr {max($right, $x)}]
}

# A MIM capacitor centred at x y, with both plates brought down on
# metal2 to the top channel: the bottom plate by a metal5 tab, the top
# plate by a TopMetal1 tab and a TopVia1 beside it.
proc mim {inst size x y top bottom} {
    global pins
    lassign $size w l
    set h [expr {$l / 2.0 + 0.6}]
    if {!$::dry} {
        set name [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        load $::top_cell
        box values 0 0 0 0
        getcell $name child 0 0 parent $x $y
        identify $inst
    }
    set bx [expr {$x - $w / 4.0}]
    set by [expr {$y - $h - 1.0}]
    rect metal5 [expr {$bx - 0.5}] [expr {$y - $h - 1.5}] [expr {$bx + 0.5}] [expr {$y - $h + 0.3}]
    stack $bx $by
    lappend pins(T,$bottom) [list $bx $by]

    set tx [expr {$x + $w / 4.0}]
    set ty [expr {$y - $h - 2.5}]
    rect m6 [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$tx + 1.0}] [expr {$y - $l / 2.0 + 1.0}]
    rect metal5 [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]
    rect via5 [expr {$tx - 0.31}] [expr {$ty - 0.31}] [expr {$tx + 0.31}] [expr {$ty + 0.31}]
    stack $tx $ty
    lappend pins(T,$top) [list $tx $ty]
}

# The nulling resistor, read from the kit PCell's GDS, with its body
# upright from x y. Each end's metal1 head is drawn out 0.8 um to a via,
# the bottom one drops to the top channel and the top one runs 1.5 um
# right on metal2 to its own drop.
proc resistor {inst size x y top bottom} {
    global pins
    lassign $size w l
    if {!$::dry} {
        gds readonly true
        gds read $::nulling_gds
        load $::top_cell
        box values 0 0 0 0
        getcell dac_nulling child 0 0 parent $x $y
        identify $inst
    }
    set xc [expr {$x + $w / 2.0}]
    set yb [expr {$y - 1.0}]
    rect metal1 [expr {$xc - 0.15}] [expr {$y - 0.43}] [expr {$xc + 0.15}] [expr {$yb - 0.15}]
    via 1 $xc $yb
    lappend pins(T,$bottom) [list $xc $yb]

    set yt [expr {$y + $l + 1.0}]
    set xt [expr {$xc + 1.5}]
    rect metal1 [expr {$xc - 0.15}] [expr {$y + $l + 0.43}] [expr {$xc + 0.15}] [expr {$yt + 0.15}]
    via 1 $xc $yt
    rect metal2 [expr {$xc - 0.15}] [expr {$yt - 0.15}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]
    lappend pins(T,$top) [list $xt $yt]
}

# metal5 down to metal2, with pads of the minimum metal area
proc stack {x y} {
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
    via 4 $x $y
    via 3 $x $y
    via 2 $x $y
}

# ------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------
set units_t {}
set units_m {}
set units_b {}
set units_c {}
foreach k $order {
    lappend units_t mid$k tv$k
    lappend units_m TP$k TM$k tv$k
    lappend units_b c$k s$k tv$k
    lappend units_c s$k
}
set order_t [concat VDD $units_t pa pz pb park VSS]
set order_m [concat $units_m VBNC pb pa INP INM park]
set order_b [concat INP INM $units_b park VSS VBN pa pb pt]
set order_c [concat $units_c VSS pt park]

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
set p_top 0
set p_bottom 0
set n_top 0
set n_bottom 0
lassign [height_of [list x sg13_lv_nmos {*}$source]] x1 s_bottom x2 s_top
set s_bottom [expr {$s_bottom - $tap_gap - $tap_height}]
foreach rows [list [unit_devices 0] [driver_devices]] {
    lassign $rows p n s
    foreach spec $s {
        lassign [height_of $spec] x1 y1 x2 y2
        set s_top [expr {max($s_top, $y2)}]
        set s_bottom [expr {min($s_bottom, $y1 - $tap_gap - $tap_height)}]
    }
    foreach spec $p {
        lassign [height_of $spec] x1 y1 x2 y2
        set p_top [expr {max($p_top, $y2 + $tap_gap + $tap_height)}]
        set p_bottom [expr {min($p_bottom, $y1)}]
    }
    foreach spec $n {
        lassign [height_of $spec] x1 y1 x2 y2
        set n_top [expr {max($n_top, $y2)}]
        set n_bottom [expr {min($n_bottom, $y1 - $tap_gap - $tap_height)}]
    }
}

proc place_mims {right y} {
    global miller decouple nulling
    set xr [snap [expr {$right + 2.0}]]
    resistor xpcz $nulling $xr [snap [expr {$y + 2.0}]] pz pa
    set right [expr {$xr + 4.0}]
    set x1 [expr {$right + [lindex $miller 0] / 2.0 + 2.0}]
    set x2 [expr {$x1 + ([lindex $miller 0] + [lindex $decouple 0]) / 2.0 + 6.0}]
    mim xpcc $miller   [snap $x1] [snap [expr {$y + [lindex $miller 1] / 2.0}]] pz park
    mim xpcp $decouple [snap $x2] [snap [expr {$y + [lindex $decouple 1] / 2.0}]] park VSS
}

# plan the inner channels first, since their depth sets the rows below
set dry 1
set right [place_rows 0 0]
place_mims $right 0
set tracks [wire [list [list T 0 1 $order_t] [list M 0 -1 $order_m] \
                       [list B 0 -1 $order_b] [list C 0 -1 $order_c]]]
set t_depth [depth $tracks T]
set m_depth [depth $tracks M]
set b_depth [depth $tracks B]
reset
set dry 0

set t_start [expr {$p_top + $row_margin}]
set m_start [expr {$p_bottom - $row_margin}]
set n_row   [snap [expr {$m_start - $m_depth - $row_margin - $n_top}]]
set b_start [expr {$n_row + $n_bottom - $row_margin}]
set s_row   [snap [expr {$b_start - $b_depth - $row_margin - $s_top}]]
set c_start [expr {$s_row + $s_bottom - $row_margin}]

load $top_cell
set right [place_rows $n_row $s_row]
place_mims $right [expr {$t_start + $t_depth + 5.0}]

# ------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------
set tracks [wire [list [list T $t_start 1 $order_t] [list M $m_start -1 $order_m] \
                       [list B $b_start -1 $order_b] [list C $c_start -1 $order_c]]]

foreach net {INP INM VBN VBNC VDD VSS} {
    port_label $tracks $net $net
}
foreach k $order {
    port_label $tracks TP$k TP$k
    port_label $tracks TM$k TM$k
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------
select top cell
puts "dac: [llength $instances] devices, box [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
