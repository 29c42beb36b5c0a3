# ----------------------------------------------------------------------------
# fll_frontend.tcl    Magic drawing of the RC front end
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

# Runs of the res_xhigh_po string as first joint, last joint and drawn length,
# counted from VDD. The joint named by divider_tap is VR and the last joint is
# HIGH_0, the top of the high_po part.
set divider_tap 51
set divider_runs {
    {1   23   46.73}
    {24  46   46.73}
    {47  47   2}
    {48  48   2}
    {49  49   2}
    {50  50   2}
    {51  51   2}
    {52  52   2}
    {53  53   2}
    {54  54   2}
    {55  55   2}
    {56  56   2}
    {57  87   62.99}
    {88  118  62.99}
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set nfet   sky130_fd_pr__nfet_01v8
set pfet   sky130_fd_pr__pfet_01v8
set hvt    sky130_fd_pr__pfet_01v8_hvt
set native sky130_fd_pr__nfet_03v3_nvt
set high   sky130_fd_pr__res_high_po_0p35
set xhigh  sky130_fd_pr__res_xhigh_po_1p41
set mim    sky130_fd_pr__cap_mim_m3_1

set r0_length    7.86
set long_run     10.0
set coarse_unit  2.3
set fixed_units  27
set fine_unit    2.0
set coarse_width {0.42 0.84 1.68 3.36 6.72 13.44}
set fine_width   {0.42 0.42 0.42 0.84 1.68 3.36}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set row_pitch      3.9
set column_pitch   6.4
set active_rows    8
set coarse_columns {X X 5 4 5 2 0 1 3 5 4 5 X X}
set fine_columns   {5 4 5 2 0 1 3 5 4 5}
set track_pitch    0.9
set device_gap     1.4

# Unit order of the R0 array: 10M leg (A), 2.5M leg (B), divider high_po (C).
# The 10M leg is numbered from the right, so that its last unit sits at the
# left end beside its switches and the other strings end at the right end.
set r0_order {A B B C B B A B B C B B A B B B B A B B C B B A B B C B B A B B B C B}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 width} {
    set w [expr {$width / 2.0}]
    rect $layer [expr {$x - $w}] [expr {min($y1, $y2)}] [expr {$x + $w}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 width} {
    set w [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w}] [expr {max($x1, $x2)}] [expr {$y + $w}]
}

# Each device is recorded with its row and drawn once the channel heights are
# known. The generators centre every device on its own origin.
proc device {name type row x y args} {
    lappend ::devices [list $name $type $row $x $y $args]
}

proc draw_device {name type x y parameters} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$parameters
    select cell $name
    if {$name in $::rotated} {
        rotate 90
        select cell $name
    }

    # Box values are in internal units of 5 nm
    lassign [box values] x1 y1 x2 y2
    set half_width  [expr {($x2 - $x1) * 0.0025}]
    set half_height [expr {($y2 - $y1) * 0.0025}]
    move to [grid [expr {$x - $half_width}]]um [grid [expr {$y - $half_height}]]um
    select clear
}

# A pin joins a terminal to its net's track in a channel: on metal 1 through a
# metal 2 stub, or on metal 4 through a metal 4 drop.
proc pin {net channel row x y kind} {
    lappend ::pins [list $net $channel $row $x $y $kind]
}

proc shape {layer row x1 y1 x2 y2} {
    lappend ::shapes [list $layer $row $x1 $y1 $x2 $y2]
}

# ----------------------------------------------------------------------------
# Device terminals
# ----------------------------------------------------------------------------

# MOSFET with one finger, hung from the top of its row: source left, drain
# right, gate contact below, body ring tied at its top side
proc mosfet {name type row x w l drain gate source body} {
    set native [expr {$type eq $::native}]
    set pmos   [string match *pfet* $type]
    set gate_offset [expr {$pmos ? 0.32 : 0.275}]
    set ring_offset [expr {$pmos ? 0.83 : ($native ? 0.965 : 0.785)}]
    set ring_shift  [expr {$native ? 0.1 : 0.0}]
    set half_x [expr {$l / 2.0 + 0.98 + ($native ? 0.16 : 0.0)}]
    set half_y [expr {$w / 2.0 + ($pmos ? 1.095 : ($native ? 1.29 : 1.05))}]
    set x [expr {$x + $half_x}]
    set y [expr {[dict get $::row_top $row] - $half_y}]
    lassign [dict get $::row_channels $row] below above
    device $name $type $row $x $y w $w l $l nf 1 viagt 100
    set stripe [expr {$l / 2.0 + 0.145}]
    set top [expr {$y + $w / 2.0 - 0.16}]
    pin $source $above $row [expr {$x - $stripe}] $top m1
    pin $drain  $above $row [expr {$x + $stripe}] $top m1
    pin $gate   $below $row $x [expr {$y - $w / 2.0 - $gate_offset}] m1w
    pin $body   $above $row [expr {$x + $l / 2.0 + 0.56 + $ring_shift}] [expr {$y + $w / 2.0 + $ring_offset}] m1w

    # The unused upper gate contact of a short gate is below the metal 1 area
    # rule, so it is grown upwards.
    if {$l < 0.5} {
        set y [expr {$y + $w / 2.0 + $gate_offset}]
        shape metal1 $row [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    }
    if {$row eq "MOS"} {
        lappend ::well_heights [expr {2.0 * $half_y}]
    }
    set ::centre($name) $x
    return [expr {$x + $half_x + $::device_gap}]
}

# Poly resistor standing upright on the floor of its row, both heads on metal 1
proc resistor {name type row x l top bottom} {
    set width [expr {$type eq $::high ? 0.35 : 1.41}]
    set half_x [expr {$width / 2.0 + 0.83}]
    set half_y [expr {$l / 2.0 + 2.91}]
    set x [expr {$x + $half_x}]
    device $name $type $row $x $half_y l $l
    set head [expr {$l / 2.0 + 1.89}]
    set channels [dict get $::row_channels $row]
    pin $top    [lindex $channels 1] $row $x [expr {$half_y + $head}] m1
    pin $bottom [lindex $channels 0] $row $x [expr {$half_y - $head}] m1
    dict lappend ::row_heights $row [expr {2.0 * $half_y}]
    set ::centre($name) $x
    return [expr {$x + $half_x + 0.6}]
}

# Poly resistor lying across its row, turned by 90 degrees, with the head that
# stands for the top terminal on the right
proc resistor_across {name type row x y l top bottom} {
    set width [expr {$type eq $::high ? 0.35 : 1.41}]
    set half_x [expr {$l / 2.0 + 2.91}]
    set half_y [expr {$width / 2.0 + 0.83}]
    set x [expr {$x + $half_x}]
    set y [expr {$y + $half_y}]
    device $name $type $row $x $y l $l
    lappend ::rotated $name
    set head [expr {$l / 2.0 + 1.89}]
    set channels [dict get $::row_channels $row]
    pin $top    [lindex $channels 1] $row [expr {$x + $head}] $y m1
    pin $bottom [lindex $channels 0] $row [expr {$x - $head}] $y m1
    dict lappend ::row_heights $row [expr {$y + $half_y}]
    return [expr {$y + $half_y + 0.6}]
}

# MIM plate with both terminals dropped on metal 4 to the channel above or
# below its row
proc plate {name row x size top bottom} {
    set half_x [expr {$size / 2.0 + 0.93}]
    set half_y [expr {$size / 2.0 + 0.2}]
    set x [expr {$x + $half_x}]
    set y [expr {1.0 + $half_y}]
    device $name $::mim $row $x $y w $size l $size
    lassign [dict get $::row_channels $row] below above
    if {$row eq "CAP"} {
        pin $top    $below $row [expr {$x - 0.73}] $y m4
        pin $bottom $below $row [expr {$x + $half_x - 0.26}] 1.3 m4
    } else {
        pin $top    $above $row [expr {$x - 0.73}] $y m4
        pin $bottom $above $row [expr {$x + $half_x - 0.26}] [expr {$y + $half_y - 0.3}] m4
        lappend ::keep_out [list [expr {$x - $half_x - 1.0}] [expr {$x + $half_x + 1.0}] 0 0]
    }
    dict lappend ::row_heights $row [expr {2.0 * $half_y + 1.0}]
    return [expr {$x + $half_x + 2.0}]
}

# Metal 4 tab left of a unit's top contact, with its via to metal 5. The via
# cannot sit over the contact, which is a DRC error.
proc tab {xc yc size} {
    set edge [expr {$xc - 0.73 - ($size - 0.4) / 2.0}]
    shape metal4 CAP [expr {$edge - 1.45}] [expr {$yc - 0.6}] $edge [expr {$yc + 0.6}]
    shape via4   CAP [expr {$edge - 1.45}] [expr {$yc - 0.6}] [expr {$edge - 0.25}] [expr {$yc + 0.6}]
    return [list [expr {$edge - 1.65}] [expr {$edge - 0.05}]]
}

# Bank of unit plates in columns of one bit each, framed by a ring of dummy
# units. Columns marked X hold the fixed part of C0, shared out evenly, with
# their bottom plates on VSS. The units of a column fill it from the bottom,
# their top plates join on a metal 4 strap and every column reaches a metal 5
# bar along the bottom row. The bottom plates of a column join on a metal 4
# strap in the gap to its right. Every dummy has its plates shorted and tied
# to VSS through metal 5 bars along the bottom and top rows, so no dummy is
# left floating.
proc unit_array {bank bits size x bus_side top_net {fixed 0}} {
    set half_x [expr {$size / 2.0 + 0.93}]
    set columns [concat {{}} $bits {{}}]
    set last_column [expr {[llength $columns] - 1}]
    set last_row [expr {$::active_rows + 1}]
    set first_y 2.0
    set bar_row [expr {$first_y + $::row_pitch}]
    set top_row [expr {$first_y + $last_row * $::row_pitch}]
    if {$bus_side eq "left"} {
        set bus [expr {$x + 0.8}]
        set first_x [expr {$bus + 2.3 + $half_x}]
        set far $last_column
    } else {
        set first_x [expr {$x + $half_x}]
        set bus [expr {$first_x + $last_column * $::column_pitch + $half_x + 2.3}]
        set far 0
    }
    set bars [dict create $bar_row [list [expr {$bus - 0.8}] [expr {$bus + 0.8}]] $first_y {} $top_row {}]
    set fixed_columns [llength [lsearch -all $bits X]]

    for {set c 0} {$c <= $last_column} {incr c} {
        set bit [lindex $columns $c]
        set xc [expr {$first_x + $c * $::column_pitch}]
        if {$bit eq "X"} {
            set units [expr {($fixed + $fixed_columns - 1) / $fixed_columns}]
            set fixed [expr {$fixed - $units}]
            incr fixed_columns -1
            set bottom VSS
        } else {
            set units [expr {$bit eq "" ? 0 : min($::active_rows, 1 << $bit)}]
            set bottom [expr {$bank eq "C" ? "CBOT$bit" : "FBOT$bit"}]
        }
        set strap [expr {$xc + $half_x + 0.5}]
        set top_unit 0

        for {set r 0} {$r <= $last_row} {incr r} {
            set yc [expr {$first_y + $r * $::row_pitch}]
            if {$r >= 1 && $r <= $units} {
                dict incr ::used $bank$bit
                set index [dict get $::used $bank$bit]
                set name [expr {$bit eq "X" ? "XC0_$index" : "XC$bank${bit}_$index"}]
                device $name $::mim CAP $xc $yc w $size l $size
                shape metal4 CAP [expr {$xc + $half_x - 0.5}] [expr {$yc - 0.3}] [expr {$strap + 0.2}] [expr {$yc + 0.3}]
                set top_unit $yc
            } else {
                device XCDUMMY_$bank${c}_$r $::mim CAP $xc $yc w $size l $size
                shape metal4 CAP [expr {$xc - 0.73}] [expr {$yc - 0.3}] [expr {$xc + $half_x - 0.02}] [expr {$yc + 0.3}]
            }
        }

        # Top plates and bottom plates of the bank units
        if {$units > 0} {
            shape metal4 CAP [expr {$xc - 1.23}] $bar_row [expr {$xc - 0.23}] $top_unit
            dict lappend bars $bar_row {*}[tab $xc $bar_row $size]
            pin $bottom SD CAP $strap $top_unit m4
        }

        # Dummies above the bank units, or the whole column of dummies
        set lowest [expr {$units > 0 ? $top_unit + $::row_pitch : $first_y}]
        if {$lowest < $top_row} {
            shape metal4 CAP [expr {$xc - 1.23}] $lowest [expr {$xc - 0.23}] $top_row
        }
        dict lappend bars $top_row {*}[tab $xc $top_row $size]
        if {$units > 0 || $c == $far} {
            dict lappend bars $first_y {*}[tab $xc $first_y $size]
        }
        if {$c == $far} {
            pin VSS SD CAP [expr {$xc - 0.73}] $first_y m4
        }
    }

    dict for {y ends} $bars {
        set left  [tcl::mathfunc::min {*}$ends]
        set right [tcl::mathfunc::max {*}$ends]
        shape metal5 CAP $left [expr {$y - 0.8}] $right [expr {$y + 0.8}]
    }
    shape metal5 CAP [expr {$bus - 0.8}] [expr {$first_y - 0.8}] [expr {$bus + 0.8}] [expr {$bar_row + 0.8}]
    shape via4   CAP [expr {$bus - 0.6}] [expr {$first_y - 0.6}] [expr {$bus + 0.6}] [expr {$first_y + 0.6}]
    pin $top_net SD CAP $bus $first_y m4
    dict lappend ::row_heights CAP [expr {$top_row + 1.5}]

    set right [expr {$first_x + $last_column * $::column_pitch + $half_x}]
    return [expr {max($right, $bus + 0.8) + 3.0}]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Rows from the bottom up, each with the channel below and above it
set row_channels {
    XHIGH {XB XT}
    R0    {RB RT}
    MOS   {G  SD}
    CAP   {SD CAP}
}
set channel_order {XB XT RB RT G SD}

# Transistors hang from the top of their row, resistors stand on its floor
set row_top [dict create MOS 0.0 R0 [expr {$r0_length + 5.82}]]

set devices      {}
set pins         {}
set shapes       {}
set keep_out     {}
set rotated      {}
set used         {}
set well_heights {}
set row_heights  {}

# ----------------------------------------------------------------------------
# Capacitor row
# ----------------------------------------------------------------------------

# Coarse bank with the fixed C0 units, series and parallel plates, then the
# fine bank
set x 1.5
set x [unit_array C $coarse_columns $coarse_unit $x right VC $fixed_units]
set x [plate XCSER   CAP $x 9.25  VC     SERIES]
set x [plate XCPAR_1 CAP $x 11.35 SERIES VSS]
set x [plate XCPAR_2 CAP $x 11.35 SERIES VSS]
set x [unit_array F $fine_columns $fine_unit $x left SERIES]

# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------

proc trim_group {bank b w x} {
    set bottom [expr {$bank eq "C" ? "CBOT$b" : "FBOT$b"}]
    set pull   [expr {$bank eq "C" ? "CPULL$b" : "FPULL$b"}]
    set trim   [expr {$bank eq "C" ? "TRIM_C$b" : "TRIM_F$b"}]
    set x [mosfet XM${bank}S$b    $::nfet MOS $x $w   0.25 $bottom $trim    VSS   VSS]
    set x [mosfet XM${bank}U${b}A $::hvt  MOS $x 0.42 4    $pull   $trim    VDD   VDD]
    set x [mosfet XM${bank}U${b}B $::hvt  MOS $x 0.42 0.15 $bottom RST_GATE $pull VDD]
    return $x
}

# The trim groups follow the order of their columns in the bank above, so
# that the bottom plate nets of the small bits stay short.
proc column_order {bits} {
    set order {}
    foreach b $bits {
        if {$b ni $order && $b ne "X"} {
            lappend order $b
        }
    }
    return $order
}

# Coarse trim switches and plate pull-ups
set x 0.0
foreach b [column_order $coarse_columns] {
    set x [trim_group C $b [lindex $coarse_width $b] $x]
}

# Sample and reset switches between the banks
set x [mosfet XMSMP_D $native MOS $x 0.7  0.5  VIN      PH_SMP_B VIN VSS]
set x [mosfet XMSMP   $native MOS $x 0.84 0.5  VC       PH_SMP   VIN VSS]
set x [mosfet XMRST   $hvt    MOS $x 8    0.15 VC       RST_GATE VDD VDD]
set x [mosfet XMRSTS  $hvt    MOS $x 3    0.15 SERIES   RST_GATE VDD VDD]
set x [mosfet XMRG_P  $pfet   MOS $x 0.42 1    RST_GATE PH_RST   VDD VDD]
set x [mosfet XMRG_N  $nfet   MOS $x 1    0.15 RST_GATE PH_RST   VSS VSS]
set x [mosfet XMVRS   $native MOS $x 1.68 0.5  VR       PH_RST   VRS VSS]
set x [mosfet XMVRS_D $native MOS $x 0.84 0.5  VRS      PH_RST_B VRS VSS]

# Fine trim switches and plate pull-ups
foreach b [column_order $fine_columns] {
    set x [trim_group F $b [lindex $fine_width $b] $x]
}

# ----------------------------------------------------------------------------
# R0 row
# ----------------------------------------------------------------------------

set strings {
    A {VC R10M_1 R10M_2 R10M_3 R10M_4 R10M_5 TAP_10M}
    B {VC R2M5_1 R2M5_2 R2M5_3 R2M5_4 R2M5_5 R2M5_6 R2M5_7 R2M5_8 R2M5_9 R2M5_10
       R2M5_11 R2M5_12 R2M5_13 R2M5_14 R2M5_15 R2M5_16 R2M5_17 R2M5_18 R2M5_19 R2M5_20 R2M5_21
       R2M5_22 R2M5_23 TAP_2M5}
    C {HIGH_0 HIGH_1 HIGH_2 HIGH_3 HIGH_4 REPLICA}
}
set prefix {A XR10M B XR2M5 C XRH}
set count  {A 0 B 0 C 0}

# The 10M switches stand left of the array and the 2M5 switches and the
# replica right of it, so TAP_10M is a short strap with no TAP_2M5 run beside it.
set x [expr {$centre(XMRST) - 40.0}]
for {set i 1} {$i <= 8} {incr i} {
    set x [mosfet XMD10M_$i $nfet R0 $x 1.33 0.15 TAP_10M PH_DCHG_10M VSS VSS]
}

set x [resistor XR0_DUMMY_L $high R0 $x $r0_length VSS VSS]
foreach leg $r0_order {
    dict incr count $leg
    set k [dict get $count $leg]
    if {$leg eq "A"} {
        set k [expr {[llength [dict get $strings A]] - $k}]
    }
    set nodes [dict get $strings $leg]
    set from [lindex $nodes [expr {$k - 1}]]
    set to   [lindex $nodes $k]
    set name [dict get $prefix $leg]_$k

    # Odd units run down, even units run up, so each link stays in one channel
    if {$k % 2} {
        set x [resistor $name $high R0 $x $r0_length $from $to]
    } else {
        set x [resistor $name $high R0 $x $r0_length $to $from]
    }
}
set x [resistor XR0_DUMMY_R $high R0 $x $r0_length VSS VSS]

# Discharge switches and replica in one orientation, each tap a short strap
# in the channel above
for {set i 1} {$i <= 2} {incr i} {
    set x [mosfet XMD2M5_$i $nfet R0 $x 1.33 0.15 TAP_2M5 PH_DCHG_2M5 VSS VSS]
}
set x [mosfet XMREP $nfet R0 $x 1.81 0.15 REPLICA VDD VSS VSS]

# ----------------------------------------------------------------------------
# Divider row
# ----------------------------------------------------------------------------

# VR decoupling and hold capacitors
set x 0.0
set x [plate XCVR_UP XHIGH $x 28.14 VDD VR]
set x [plate XCVR_DN XHIGH $x 22.2  VR  VSS]
set x [plate XCVRS   XHIGH $x 15.66 VRS VSS]
set x [plate XCHOLD  XHIGH $x 11.03 VIN VSS]

# Short runs stand in one array with a dummy at each end. The long merged runs
# lie across the row in a stack of their own, with runs from the upper and
# lower half of the string alternating and a dummy of the longest run above
# and below.
set x [resistor XRD_DUMMY_L $xhigh XHIGH $x 2 VSS VSS]
set from VDD
set k 0
set stack {}
foreach run $divider_runs {
    lassign $run first last length
    incr k
    if {$last == $divider_tap} {
        set to VR
    } elseif {$run eq [lindex $divider_runs end]} {
        set to HIGH_0
    } else {
        set to DIV_$last
    }
    set name [expr {$first == $last ? "XRD_$first" : "XRD_${first}_$last"}]

    # Odd runs go down, even runs go up, so each link stays in one channel
    set ends [expr {$k % 2 ? [list $from $to] : [list $to $from]}]
    if {$length > $long_run} {
        lappend stack [list $name $length {*}$ends]
    } else {
        set x [resistor $name $xhigh XHIGH $x $length {*}$ends]
    }
    set from $to
}
set x [resistor XRD_DUMMY_R $xhigh XHIGH $x 2 VSS VSS]

set half [expr {([llength $stack] + 1) / 2}]
set order {}
for {set i 0} {$i < $half} {incr i} {
    lappend order [lindex $stack $i]
    if {$i + $half < [llength $stack]} {
        lappend order [lindex $stack [expr {$i + $half}]]
    }
}
if {[llength $stack] > 0} {
    set longest [tcl::mathfunc::max {*}[lmap run $stack {lindex $run 1}]]
    set order [concat [list [list XRD_DUMMY_B $longest VSS VSS]] $order \
                      [list [list XRD_DUMMY_T $longest VSS VSS]]]
}

# Each level is shifted right, so that the head stubs of one run pass the
# bodies of the others and never their heads.
set x [expr {$x + 1.0}]
set y 0.0
set level 0
foreach run $order {
    lassign $run name length top bottom
    set y [resistor_across $name $xhigh XHIGH [expr {$x + 1.5 * $level}] $y $length $top $bottom]
    incr level
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

# A net met in more than one channel climbs a metal 4 spine placed at the
# median of its pins, clear of the metal 4 drops and plates at the same height.
# Heights are counted in channels, and a plate of the divider row sits at 0.
proc level {channel} {
    return [lsearch $::channel_order $channel]
}

set channels_of {}
set pin_x {}
foreach record $pins {
    lassign $record net channel row x y kind
    if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} {
        dict lappend channels_of $net $channel
    }
    dict lappend pin_x $net $x
    if {$kind eq "m4"} {
        lappend keep_out [list [expr {$x - 0.8}] [expr {$x + 0.8}] [level $channel] [level $channel]]
    }
}

proc clear {x bottom top} {
    foreach range $::keep_out {
        lassign $range low high first last
        if {$x > $low - 0.5 && $x < $high + 0.5 && $first <= $top && $last >= $bottom} {
            return 0
        }
    }
    return 1
}

set spine_x {}
foreach net [lsort [dict keys $channels_of]] {
    if {[llength [dict get $channels_of $net]] < 2} continue
    set xs [lsort -real [dict get $pin_x $net]]
    set median [lindex $xs [expr {[llength $xs] / 2}]]
    set levels [lmap channel [dict get $channels_of $net] {level $channel}]
    set bottom [tcl::mathfunc::min {*}$levels]
    set top    [tcl::mathfunc::max {*}$levels]
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {$median + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.5}]
        if {[clear $x $bottom $top]} break
    }
    dict set spine_x $net $x
    lappend keep_out [list [expr {$x - 0.5}] [expr {$x + 0.5}] $bottom $top]
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

# Left-edge packing of the horizontal tracks, with the nets that set the
# period placed first so that they take the tracks nearest the devices
set critical {VC TAP_10M TAP_2M5 SERIES}
set track_of {}
set track_count {}
foreach channel $channel_order {
    set span {}
    foreach record $pins {
        lassign $record net pin_channel row x
        if {$pin_channel ne $channel} continue
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    dict for {net range} $span {
        if {[dict exists $spine_x $net]} {
            set spine [dict get $spine_x $net]
            dict set span $net [list [expr {min([lindex $range 0], $spine)}] [expr {max([lindex $range 1], $spine)}]]
        }
    }
    set first {}
    set rest {}
    foreach entry [lsort -real -index 1 [lmap {net range} $span {list $net [lindex $range 0]}]] {
        if {[lindex $entry 0] in $critical} {
            lappend first $entry
        } else {
            lappend rest $entry
        }
    }
    set ends {}
    foreach entry [concat $first $rest] {
        lassign $entry name low
        set high [lindex [dict get $span $name] 1]
        set placed 0
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 1.0 < $low} {
                lset ends $t $high
                set placed 1
                break
            }
        }
        if {!$placed} {
            set t [llength $ends]
            lappend ends $high
        }
        dict set track_of $channel $name [list $t [dict get $span $name]]
    }
    dict set track_count $channel [llength $ends]
}

# ----------------------------------------------------------------------------
# Row heights
# ----------------------------------------------------------------------------

proc channel_height {channel} {
    return [expr {[dict get $::track_count $channel] * $::track_pitch + 1.2}]
}

set mos_height [tcl::mathfunc::max {*}$well_heights]

set base [dict create XB 0.0]
dict set base XHIGH [expr {[channel_height XB] + 0.8}]
dict set base XT    [expr {[dict get $base XHIGH] + [tcl::mathfunc::max {*}[dict get $row_heights XHIGH]] + 0.8}]
dict set base RB    [expr {[dict get $base XT] + [channel_height XT]}]
dict set base R0    [expr {[dict get $base RB] + [channel_height RB] + 0.8}]
dict set base RT    [expr {[dict get $base R0] + [tcl::mathfunc::max {*}[dict get $row_heights R0]] + 0.8}]
dict set base G     [expr {[dict get $base RT] + [channel_height RT]}]
dict set base MOS   [expr {[dict get $base G] + [channel_height G] + 0.8 + $mos_height}]
dict set base SD    [expr {[dict get $base MOS] + 0.8}]
dict set base CAP   [expr {[dict get $base SD] + [channel_height SD] + 1.0}]

proc track_y {channel net} {
    set index [lindex [dict get $::track_of $channel $net] 0]
    return [expr {[dict get $::base $channel] + 0.6 + $index * $::track_pitch}]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

set ports {VDD VSS PH_RST_B PH_RST PH_DCHG_10M PH_DCHG_2M5 PH_SMP PH_SMP_B
           TRIM_C0 TRIM_C1 TRIM_C2 TRIM_C3 TRIM_C4 TRIM_C5
           TRIM_F0 TRIM_F1 TRIM_F2 TRIM_F3 TRIM_F4 TRIM_F5 VIN VRS}

# Cells left by an earlier run would be loaded and drawn over
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]
load fll_frontend -force
snap internal

foreach record $devices {
    lassign $record name type row x y parameters
    draw_device $name $type $x [expr {[dict get $base $row] + $y}] $parameters
}

foreach record $shapes {
    lassign $record layer row x1 y1 x2 y2
    set y0 [dict get $base $row]
    rect $layer $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $y2}]
}

# Stubs and drops
foreach record $pins {
    lassign $record net channel row x y kind
    set y [expr {[dict get $base $row] + $y}]
    set track [track_y $channel $net]
    switch $kind {
        m1  { pad via1 $x $y 0.26 0.32 }
        m1w { pad via1 $x $y 0.34 0.26 }
    }
    if {$kind eq "m4"} {
        vline metal4 $x $y $track 0.4
        pad via3 $x $track 0.4 0.4
    } else {
        vline metal2 $x $y $track 0.14
        pad via2 $x $track 0.4 0.4
    }
}

# Tracks
dict for {channel nets} $track_of {
    dict for {net entry} $nets {
        lassign [lindex $entry 1] low high
        hline metal3 [track_y $channel $net] [expr {$low - 0.3}] [expr {$high + 0.3}] 0.4
    }
}

# Spines
dict for {net x} $spine_x {
    set levels {}
    foreach channel [dict get $channels_of $net] {
        set y [track_y $channel $net]
        lappend levels $y
        pad via3 $x $y 0.4 0.4
    }
    vline metal4 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] 0.6
}

# Port labels
foreach net $ports {
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set y [tcl::mathfunc::max {*}[lmap channel [dict get $channels_of $net] {track_y $channel $net}]]
        set layer metal4
    } else {
        set channel [lindex [dict get $channels_of $net] 0]
        set x [lindex [dict get $track_of $channel $net] 1 1]
        set y [track_y $channel $net]
        set layer metal3
    }
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
    port make
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "fll_frontend: [llength $devices] devices, bounding box [box values]"
writeall force
gds write fll_frontend
quit -noprompt
