# ----------------------------------------------------------------------------
# csa_pair.tcl   Layout of the input pair, split tails and tail reference
# ----------------------------------------------------------------------------

set cell csa_pair
file delete -force $cell.mag
units microns
snap internal
load $cell
source [file join [file dirname [info script]] procs.tcl]

# ============================================================================
# Helpers
# ============================================================================

# Straight wires
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] \
        [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

# Generate a tail-length transistor and move it so that the centre of its
# diffusion sits at x, y. The generated cell is symmetric in x, and its
# bounding box reaches 0.31 um past the diffusion on the side away from the
# gate pads.
proc fet {instance w l nf x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $instance w $w l $l nf $nf \
        {*}$::fet {*}$args
    select cell $instance
    if {$flip} { upsidedown }
    lassign [box values] x1 y1 x2 y2
    set half [expr {$w / 2.0}]
    if {$flip} {
        set lly [expr {$y + $half + 0.31 - ($y2 - $y1)}]
    } else {
        set lly [expr {$y - $half - 0.31}]
    }
    move to [expr {$x - ($x2 - $x1) / 2.0}]um ${lly}um
}

proc resistor {instance model w l nx x y} {
    box 0 0 0 0
    magic::gencell sky130::$model $instance w $w wmin $w wmax $w l $l \
        nx $nx m 1 guard 0
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
}

proc tap_ring {diffusion contact x1 y1 x2 y2} {
    tap_row $diffusion $contact $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap_row $diffusion $contact $x1 [expr {$y2 - 0.6}] $x2 $y2
    tap_row $diffusion $contact $x1 $y1 [expr {$x1 + 0.6}] $y2
    tap_row $diffusion $contact [expr {$x2 - 0.6}] $y1 $x2 $y2
}

set fet {guard 0 full_metal 1 diffcov 100 polycov 100 topc 1 botc 0 \
    viasrc 100 viadrn 100 viagate 100}

# ============================================================================
# Floorplan
# ============================================================================
# From the top: the pair in its well on ct, the source buses, the tails in
# their well on vdd, the tail resistors. xc is the axis of the cell.

set ring  0.6
set xc    40.16

# pair fingers and group pitch
set pitch_sd  0.54
set pitch_grp 6.25
set w_pair    15
set l_pair    0.25

# tail fingers
set pitch_tail 2.29
set w_tail     7
set l_tail     2
set h_tail     [expr {$w_tail / 2.0}]

# resistor strips
set w_res     7.075
set l_res     41
set pitch_res 7.56

# y of the diffusion centres of the pair and the two tail rows
set y_pair    85.84
set y_ct      [expr {$y_pair - 9.0}]
set y_sn      [expr {$y_pair - 10.0}]
set y_sp      [expr {$y_pair - 11.4}]
set y_upper   [expr {$y_pair - 18.4}]
set y_lower   [expr {$y_upper - 11.47}]
set y_res     [expr {$y_pair - 61.26}]
set height    [expr {$y_pair + 14.1}]
set width     [expr {$xc + 44.0}]

# ============================================================================
# Input pair
# ============================================================================
# Four groups of ten fingers, MP MN MN MP, with a two-finger dummy at each
# end. Every group has its own diffusion, so sp, sn, xp and xn never share a
# stripe. The drains take the outer stripes, which leaves ten source stripes
# on each of sp and sn.

set pair_fet [dict merge $fet {full_metal 0 viasrc 0 viadrn 0}]
set pair_nets {{xp sp inp} {xn sn inn} {xn sn inn} {xp sp inp}}

for {set g 0} {$g < 4} {incr g} {
    set x_group($g) [expr {$xc + ($g - 1.5) * $pitch_grp}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 PAIR$g w $w_pair l $l_pair \
        nf 10 {*}$pair_fet
    select cell PAIR$g
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x_group($g) - ($x2 - $x1) / 2.0}]um \
        [expr {$y_pair - ($y2 - $y1) / 2.0}]um
}

set dummy_offset [expr {1.5 * $pitch_grp + 2.845 + 0.56 + 0.685}]
foreach {name side} {PDUML -1 PDUMR 1} {
    set x [expr {$xc + $side * $dummy_offset}]
    set x_dummy($name) $x
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w_pair l $l_pair \
        nf 2 {*}$fet
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y_pair - ($y2 - $y1) / 2.0}]um
}

set pair_left  [expr {$xc - $dummy_offset - 0.685}]
set pair_right [expr {$xc + $dummy_offset + 0.685}]
rect nwell [expr {$pair_left - 1.3}] [expr {$y_pair - 9.6}] \
    [expr {$pair_right + 1.3}] [expr {$y_pair + 9.4}]

# Stripes stay on li and are collected by met1 bars, drain and source in
# turn, because met1 along the 15 um stripes would add its sidewall to the
# coupling between the source and drain of each device.
set bar_h 0.38
for {set g 0} {$g < 4} {incr g} {
    set x0 $x_group($g)
    for {set j 0} {$j < 8} {incr j} {
        set y [expr {$y_pair + ($j - 3.5) * 1.875}]
        if {$j % 2 == 0} {
            set first 0
            set last  10
        } else {
            set first 1
            set last  9
        }
        rect m1 [expr {$x0 - 2.7 + $first * $pitch_sd - 0.145}] [expr {$y - $bar_h / 2.0}] \
            [expr {$x0 - 2.7 + $last * $pitch_sd + 0.145}] [expr {$y + $bar_h / 2.0}]
        for {set k $first} {$k <= $last} {incr k 2} {
            pad mcon [expr {$x0 - 2.7 + $k * $pitch_sd}] $y 0.17 0.17
        }
    }

    # gate pads, top and bottom in turn
    rect m1 [expr {$x0 - 2.035}] [expr {$y_pair + 7.705}] [expr {$x0 + 2.575}] [expr {$y_pair + 7.935}]
    rect m1 [expr {$x0 - 2.575}] [expr {$y_pair - 7.935}] [expr {$x0 + 2.035}] [expr {$y_pair - 7.705}]
}

# Spines on met2: drain over stripe 2, gate over stripe 5, source over
# stripe 7 of each group
set y_bar_low  [expr {$y_pair - 3.5 * 1.875}]
set y_bar_high [expr {$y_pair + 3.5 * 1.875}]
set y_gate_top [expr {$y_pair + 7.82}]
set y_gate_bot [expr {$y_pair - 7.82}]
set y_xn   [expr {$y_pair + 9.9}]
set y_xp   [expr {$y_pair + 10.7}]
set y_inn  [expr {$y_pair + 11.5}]
set y_inp  [expr {$y_pair + 12.3}]

for {set g 0} {$g < 4} {incr g} {
    lassign [lindex $pair_nets $g] drain source gate
    set x_drain($g)  [expr {$x_group($g) - 2.7 + 2 * $pitch_sd}]
    set x_gate($g)   [expr {$x_group($g)}]
    set x_source($g) [expr {$x_group($g) - 2.7 + 7 * $pitch_sd}]
    for {set j 0} {$j < 8} {incr j} {
        set y [expr {$y_pair + ($j - 3.5) * 1.875}]
        if {$j % 2 == 0} { via1 $x_drain($g) $y } else { via1 $x_source($g) $y }
    }
    via1 $x_gate($g) $y_gate_top
    via1 $x_gate($g) $y_gate_bot

    set y_drain_bus [expr {$drain eq "xp" ? $y_xp : $y_xn}]
    set y_gate_bus  [expr {$gate eq "inp" ? $y_inp : $y_inn}]
    set y_source_bus [expr {$source eq "sp" ? $y_sp : $y_sn}]
    vwire m2 $x_drain($g) $y_bar_low $y_drain_bus 0.32
    vwire m2 $x_gate($g) $y_gate_bot $y_gate_bus 0.32
    vwire m2 $x_source($g) $y_bar_high $y_source_bus 0.32
    via2 $x_drain($g) $y_drain_bus
    via2 $x_gate($g) $y_gate_bus
    via2 $x_source($g) $y_source_bus
}

# drain and gate buses above the pair
hwire m3 $y_xp  $x_drain(0) $x_drain(3) 0.4
hwire m3 $y_xn  $x_drain(1) $x_drain(2) 0.4
hwire m3 $y_inp $x_gate(0)  $x_gate(3)  0.4
hwire m3 $y_inn $x_gate(1)  $x_gate(2)  0.4

# Dummies: stripes and gates joined top and bottom, out to the well's tap
# ring
foreach name {PDUML PDUMR} {
    set x $x_dummy($name)
    rect m1 [expr {$x - 0.685}] [expr {$y_pair + 7.3}] [expr {$x + 0.685}] [expr {$y_pair + 8.55}]
    rect m1 [expr {$x - 0.685}] [expr {$y_pair - 8.75}] [expr {$x + 0.685}] [expr {$y_pair - 7.3}]
}

# ============================================================================
# Pair well tie
# ============================================================================
# The pair's n-well reaches ct through this tap ring and one strap out to the
# ct port. A ring, because the 15 um fingers are too tall for one row to
# keep every diffusion within 15 um of a tap.

set x_ct [expr {$pair_left - 0.7}]
tap_ring nsd nsc [expr {$pair_left - 1.0}] [expr {$y_pair - 9.3}] \
    [expr {$pair_right + 1.0}] [expr {$y_pair + 9.1}]
via1 $x_ct $y_ct
hwire m2 $y_ct 0 $x_ct 0.32

# ============================================================================
# Tails
# ============================================================================
# Two rows, MTP MTN over MTN MTP, so that the tails share one centroid. The
# upper row is turned upside down, which puts the gate pads of both rows in
# one channel on ibp. A two-finger dummy on vdd closes each row, and MBIAS
# sits beyond the lower row's right dummy.

set tail_half   [expr {11.595 + 0.3}]
set tail_dummy  [expr {2 * $tail_half + 0.6 + 2.435}]
set x_tail_left  [expr {$xc - $tail_half}]
set x_tail_right [expr {$xc + $tail_half}]

set tail_fet {full_metal 0 viasrc 0 viadrn 0}
fet TU0 $w_tail $l_tail 10 $x_tail_left  $y_upper 1 {*}$tail_fet
fet TU1 $w_tail $l_tail 10 $x_tail_right $y_upper 1 {*}$tail_fet
fet TL0 $w_tail $l_tail 10 $x_tail_left  $y_lower 0 {*}$tail_fet
fet TL1 $w_tail $l_tail 10 $x_tail_right $y_lower 0 {*}$tail_fet
fet TUDL $w_tail $l_tail 2 [expr {$xc - $tail_dummy}] $y_upper 1
fet TUDR $w_tail $l_tail 2 [expr {$xc + $tail_dummy}] $y_upper 1
fet TLDL $w_tail $l_tail 2 [expr {$xc - $tail_dummy}] $y_lower 0
fet TLDR $w_tail $l_tail 2 [expr {$xc + $tail_dummy}] $y_lower 0
set x_bias [expr {$xc + $tail_dummy + 2.435 + 0.6 + 1.29}]
fet MBIAS $w_tail $l_tail 1 $x_bias $y_lower 0

proc tail_x {x0 k} { return [expr {$x0 - 11.45 + $k * $::pitch_tail}] }

set tail_well_top    [expr {$y_pair - 12.0}]
set tail_well_bottom [expr {$y_lower - 6.3}]
set tail_well_left   [expr {$xc - $tail_dummy - 2.435 - 1.3}]
set tail_well_right  [expr {$x_bias + 1.29 + 1.3}]
rect nwell $tail_well_left $tail_well_bottom $tail_well_right $tail_well_top

# The tail stripes stay on li as well, because met1 along them added about
# 3 fF from each source node to ibp and stp. Four met1 bars per group, drain
# and source in turn, and a met2 spine joins the two bars of each net under
# its riser or faller.
set tails {
    TU0 upper left  sp stp -5.5 -20.0
    TU1 upper right sn stn  5.5  20.0
    TL0 lower left  sn stn -3.2  -6.0
    TL1 lower right sp stp  3.2   6.0
}
foreach {name row side drain source riser faller} $tails {
    set x0 [expr {$side eq "left" ? $x_tail_left : $x_tail_right}]
    set y0 [expr {$row eq "upper" ? $y_upper : $y_lower}]
    set x_riser($name)  [expr {$xc + $riser}]
    set x_faller($name) [expr {$xc + $faller}]
    set y_drain($name)  [expr {$y0 + 0.75 * $h_tail}]
    set y_source($name) [expr {$y0 - 0.75 * $h_tail}]
    set bar_out [expr {0.75 * $h_tail}]
    set bar_in  [expr {0.25 * $h_tail}]
    foreach {offset first last} [list $bar_out 1 9 $bar_in 0 10 -$bar_in 1 9 -$bar_out 0 10] {
        set y [expr {$y0 + $offset}]
        hwire m1 $y [expr {[tail_x $x0 $first] - 0.145}] [expr {[tail_x $x0 $last] + 0.145}] $bar_h
        for {set k $first} {$k <= $last} {incr k 2} { pad mcon [tail_x $x0 $k] $y 0.17 0.17 }
    }
    foreach {x y1 y2} [list $x_riser($name) [expr {$y0 - $bar_in}] [expr {$y0 + $bar_out}] \
            $x_faller($name) [expr {$y0 - $bar_out}] [expr {$y0 + $bar_in}]] {
        via1 $x $y1
        via1 $x $y2
        vwire m2 $x $y1 $y2 0.32
    }
}

# ibp: one met1 plate over the gate pads of both rows
set y_channel_low  [expr {$y_lower + $h_tail + 0.205}]
set y_channel_high [expr {$y_upper - $h_tail - 0.205}]
set y_channel      [expr {($y_channel_low + $y_channel_high) / 2.0}]
rect m1 [expr {$x_tail_left - 11.3}] $y_channel_low [expr {$x_tail_right + 11.3}] $y_channel_high

# Dummies on vdd: stripes and gates joined across the channel, then up to the
# tap row of the tail well
foreach side {-1 1} {
    set x [expr {$xc + $side * $tail_dummy}]
    rect m1 [expr {$x - 2.435}] [expr {$y_lower + $h_tail - 0.4}] [expr {$x + 2.435}] [expr {$y_upper - $h_tail + 0.4}]
    rect m1 [expr {$x - 2.435}] [expr {$y_upper + $h_tail - 0.4}] [expr {$x + 2.435}] [expr {$tail_well_top - 0.6}]
}

# MBIAS: left stripe and gate on ibp, right stripe on sb
set x_bias_d [expr {$x_bias - 1.145}]
set x_bias_s [expr {$x_bias + 1.145}]
rect m1 [expr {$x_bias_d - 0.115}] [expr {$y_lower + $h_tail - 0.4}] [expr {$x_bias + 0.5}] [expr {$y_lower + $h_tail + 0.435}]
rect m1 [expr {$x_bias - 0.46}] [expr {$y_lower + $h_tail + 0.2}] [expr {$x_bias - 0.14}] [expr {$y_channel + 0.19}]
via1 [expr {$x_bias - 0.3}] $y_channel
via1 [expr {$x_tail_right + 10.8}] $y_channel
hwire m2 $y_channel [expr {$x_tail_right + 10.8}] [expr {$x_bias - 0.3}] 0.32

# ibp out to the left edge over the left dummies
via1 [expr {$x_tail_left - 10.8}] $y_channel
hwire m2 $y_channel 0 [expr {$x_tail_left - 10.8}] 0.32

# Drains up to the source buses on met4, sources down to the resistors on
# met3. A riser crosses the other row away from that row's own risers.
set y_stp [expr {$y_res + 21.0}]
set y_stn [expr {$y_res + 22.0}]
foreach {name row side drain source riser faller} $tails {
    set x $x_riser($name)
    set y_bus [expr {$drain eq "sp" ? $y_sp : $y_sn}]
    via2 $x $y_drain($name)
    via3 $x $y_drain($name)
    vwire m4 $x $y_drain($name) $y_bus 0.4
    via3 $x $y_bus

    set x $x_faller($name)
    set y_bus [expr {$source eq "stp" ? $y_stp : $y_stn}]
    via2 $x $y_source($name)
    vwire m3 $x $y_source($name) $y_bus 0.4
    via2 $x $y_bus
}

# ============================================================================
# Tail well tie
# ============================================================================

set y_vdd_tap [expr {$tail_well_top - 0.6}]
set x_vdd_tap [expr {$tail_well_right - 0.6}]
tap_ring nsd nsc [expr {$tail_well_left + 0.3}] [expr {$tail_well_bottom + 0.3}] \
    [expr {$tail_well_right - 0.3}] [expr {$tail_well_top - 0.3}]
via1 $x_vdd_tap $y_vdd_tap
hwire m2 $y_vdd_tap $x_vdd_tap $width 0.32

# ============================================================================
# Tail resistors
# ============================================================================
# RTP and RTN as four 7.075 um strips each, D P N N P P N N P D, with both
# dummies on vdd. LVS merges the parallel strips back into one 28.3 um
# resistor.

resistor RT sky130_fd_pr__res_high_po_5p73 $w_res $l_res 10 $xc $y_res
for {set i 0} {$i < 10} {incr i} {
    set strip($i) [expr {$xc + ($i - 4.5) * $pitch_res}]
}
set head_top    [expr {$y_res + 21.5}]
set head_bottom [expr {$y_res - 21.5}]

# vdd along the bottom heads, out to the riser on the right
set x_vdd [expr {$xc + 42.0}]
rect m1 [expr {$strip(0) - 3.52}] [expr {$y_res - 22.52}] $x_vdd [expr {$y_res - 20.475}]
via1 $x_vdd $head_bottom
vwire m2 $x_vdd $head_bottom $y_vdd_tap 0.32

# dummies: top head down to the bottom head on met2
foreach i {0 9} {
    via1 $strip($i) $head_top
    via1 $strip($i) [expr {$y_res - 21.0}]
    vwire m2 $strip($i) [expr {$y_res - 21.0}] $head_top 0.32
}

# stp and stn along the top heads
foreach i {1 4 5 8} { via1 $strip($i) $y_stp }
foreach i {2 3 6 7} { via1 $strip($i) $y_stn }
hwire m2 $y_stp [expr {$strip(1) - 0.16}] [expr {$strip(8) + 0.16}] 0.4
hwire m2 $y_stn [expr {$strip(1) - 0.16}] [expr {$strip(8) + 0.16}] 0.4

# ============================================================================
# Bias resistor
# ============================================================================
# RB beside the array, its top head level with the array's: sb up to MBIAS,
# vdd down to the bottom bar.

set x_rb [expr {$strip(9) + 3.52 + 2.0}]
set y_rb [expr {$y_res + 6.0}]
resistor RB sky130_fd_pr__res_high_po_1p41 1.0 29 1 $x_rb $y_rb
set rb_top    [expr {$y_rb + 15.5}]
set rb_bottom [expr {$y_rb - 15.5}]

set y_sb [expr {$y_res + 24.0}]
via1 $x_rb $rb_top
vwire m2 $x_rb $rb_top $y_sb 0.32
via1 $x_bias_s [expr {$y_lower - $h_tail + 0.45}]
vwire m2 $x_bias_s [expr {$y_lower - $h_tail + 0.45}] $y_sb 0.32
hwire m2 $y_sb $x_bias_s $x_rb 0.32
rect m1 [expr {$x_rb - 0.5}] [expr {$y_res - 20.6}] [expr {$x_rb + 0.5}] $rb_bottom

# ============================================================================
# Source buses
# ============================================================================

hwire m3 $y_sp 0 [expr {max($x_source(3), $x_riser(TL1)) + 0.25}] 0.4
hwire m3 $y_sn [expr {min($x_source(1), $x_riser(TL0)) - 0.25}] $width 0.4

# ============================================================================
# Substrate ring
# ============================================================================

tap_row psd psc 0 0 $width $ring
tap_row psd psc 0 [expr {$height - $ring}] $width $height
tap_row psd psc 0 0 $ring $height
tap_row psd psc [expr {$width - $ring}] 0 $width $height

set x_vss $xc
via1 $x_vss [expr {$ring / 2.0}]

# ============================================================================
# Ports
# ============================================================================

# The ring's implant reaches 0.125 um past its metal, so every port stub
# runs out to that edge of the cell.
set out 0.125
set top [expr {$height + $out}]
vwire m2 $x_drain(0) $y_xp $top 0.32
vwire m2 $x_gate(0)  $y_inp $top 0.32
vwire m2 $x_drain(2) $y_xn $top 0.32
vwire m2 $x_gate(2)  $y_inn $top 0.32
vwire m2 $x_vss -$out [expr {$ring / 2.0}] 0.32
hwire m3 $y_sp -$out 0 0.4
hwire m3 $y_sn $width [expr {$width + $out}] 0.4
hwire m2 $y_ct -$out $ring 0.32
hwire m2 $y_channel -$out 0 0.32
hwire m2 $y_vdd_tap $width [expr {$width + $out}] 0.32

proc top_pin {name x} {
    pin $name m2 [expr {$x - 0.16}] [expr {$::top - 0.3}] [expr {$x + 0.16}] $::top
}
top_pin xp  $x_drain(0)
top_pin inp $x_gate(0)
top_pin xn  $x_drain(2)
top_pin inn $x_gate(2)
pin vss m2 [expr {$x_vss - 0.16}] -$out [expr {$x_vss + 0.16}] [expr {0.3 - $out}]
pin sp  m3 -$out [expr {$y_sp - 0.2}] [expr {0.3 - $out}] [expr {$y_sp + 0.2}]
pin ct  m2 -$out [expr {$y_ct - 0.16}] [expr {0.3 - $out}] [expr {$y_ct + 0.16}]
pin ibp m2 -$out [expr {$y_channel - 0.16}] [expr {0.3 - $out}] [expr {$y_channel + 0.16}]
pin sn  m3 [expr {$width + $out - 0.3}] [expr {$y_sn - 0.2}] [expr {$width + $out}] [expr {$y_sn + 0.2}]
pin vdd m2 [expr {$width + $out - 0.3}] [expr {$y_vdd_tap - 0.16}] [expr {$width + $out}] [expr {$y_vdd_tap + 0.16}]

# ============================================================================
# Output
# ============================================================================

select top cell
save $cell
gds write $cell.gds
quit -noprompt
