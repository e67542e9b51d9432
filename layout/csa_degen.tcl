# ----------------------------------------------------------------------------
# csa_degen.tcl   Layout of the switched source degeneration
# ----------------------------------------------------------------------------

# C_P plate side and the lengths of R5 and R20 (um)
set plate 28
set l5    15.55
set l20   1.85

set cell csa_degen
file delete -force $cell.mag
units microns
snap internal
load $cell
source [file join [file dirname [info script]] procs.tcl]

# ============================================================================
# Helpers
# ============================================================================

proc bbox {instance} {
    select cell $instance
    return [box values]
}

# Move a generated transistor so that its diffusion is centred on x and has
# its top edge at top. The n-well of a pfet reaches 0.31 um below the
# diffusion, the implant of an nfet 0.13 um.
proc place_fet {instance margin width x top} {
    lassign [bbox $instance] x1 y1 x2 y2
    set llx [expr {$x - ($x2 - $x1) / 2.0}]
    set lly [expr {$top - $width - $margin}]
    select cell $instance
    move to ${llx}um ${lly}um
}

proc pfet {instance model w l x top} {
    box 0 0 0 0
    magic::gencell sky130::$model $instance w $w l $l nf 1 {*}$::fet
    place_fet $instance 0.31 $w $x $top
}

proc nfet {instance w l x top} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $instance w $w l $l nf 1 {*}$::fet
    place_fet $instance 0.13 $w $x $top
}

set fet {guard 0 full_metal 1 diffcov 100 polycov 100 topc 1 botc 0 \
    viasrc 100 viadrn 100 viagate 100}

# ============================================================================
# Floorplan
# ============================================================================
# C_P on either side of the resistor rows, the range switch above them, the
# driver beside the switch, one substrate ring round all of it.

set edge     2.0
set ring     0.6
set cap_w    [expr {$plate + 0.4}]
set cap_h    [expr {$plate + 1.86}]
set gap      1.6
set pitch    2.48
set row_w    9.84
set res_left [expr {$edge + $cap_w + $gap}]
set xc       [expr {$res_left + $row_w / 2.0}]
set core     [expr {2 * $xc}]
set width    $core

# ============================================================================
# Peaking capacitors
# ============================================================================
# Turned so that the bottom plate's met4 strip lies on top, away from the
# resistors. The bottom plates go to mp and mn, to keep their substrate
# capacitance off the source nodes.

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CPP w $plate l $plate
select cell CPP
rotate 270
move to ${edge}um ${edge}um

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CPN w $plate l $plate
select cell CPN
rotate 270
sideways
set cpn_left [expr {$core - $edge - $cap_w}]
move to ${cpn_left}um ${edge}um

set cap_top    [expr {$edge + $cap_h}]
set plate_mid  [expr {$edge + 0.2 + $plate / 2.0}]
set top_right  [expr {$edge + 0.2 + $plate - 0.195}]
set top_left   [expr {$edge + 0.395}]

# ============================================================================
# Degeneration resistors
# ============================================================================
# Two rows of four strips, a dummy at each end. Each row is symmetric about
# the cell's axis, so R5P+R5N and R20P+R20N share one centroid and their
# ratio, which sets the ratio of the gains, does not see a gradient.

# Row centres from the generated half heights (half the length and 2.28 um),
# and the centres of the end contacts from each row's centre
set half20 [expr {$l20 / 2.0 + 2.28}]
set half5  [expr {$l5 / 2.0 + 2.28}]
set y20 [expr {$edge + $half20}]
set y5  [expr {$edge + 2 * $half20 + 1.2 + $half5}]

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 R20 w 2.0 wmin 2.0 l $l20 \
    nx 4 m 1 guard 0
select cell R20
move to ${res_left}um [expr {$y20 - $half20}]um

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 R5 w 2.0 wmin 2.0 l $l5 \
    nx 4 m 1 guard 0
select cell R5
move to ${res_left}um [expr {$y5 - $half5}]um

for {set i 0} {$i < 4} {incr i} {
    set strip($i) [expr {$xc + ($i - 1.5) * $pitch}]
}
set r20_bottom [expr {$y20 - $l20 / 2.0 - 0.9975}]
set r20_top    [expr {$y20 + $l20 / 2.0 + 0.9975}]
set r5_bottom  [expr {$y5 - $l5 / 2.0 - 0.9975}]
set r5_top     [expr {$y5 + $l5 / 2.0 + 0.9975}]

# sp and sn: R20 to R5, then up to the top plate of C_P
set y_source [expr {($r20_top + $r5_bottom) / 2.0}]
set y_join   [expr {min($y_source, $plate_mid)}]
foreach {i side} {1 -1 2 1} {
    set x $strip($i)
    rect m1 [expr {$x - 0.25}] [expr {$r20_top - 0.5}] [expr {$x + 0.25}] [expr {$r5_bottom + 0.5}]
    via1 $x $y_source
    via2 $x $y_source
    via3 $x $y_source
    rect m4 [expr {$x - 0.2}] [expr {$y_join - 0.2}] [expr {$x + 0.2}] [expr {$y_source + 0.2}]
    if {$side < 0} {
        rect m4 [expr {$top_right - 0.3}] [expr {$y_join - 0.2}] [expr {$x + 0.2}] [expr {$y_join + 0.2}]
    } else {
        rect m4 [expr {$x - 0.2}] [expr {$y_join - 0.2}] [expr {$core - $top_right + 0.3}] [expr {$y_join + 0.2}]
    }
}

# mp and mn: far end of R20 to the bottom plate of C_P
foreach {i side} {1 -1 2 1} {
    set x $strip($i)
    via1 $x $r20_bottom
    via2 $x $r20_bottom
    if {$side < 0} {
        rect m3 [expr {$edge + $cap_w - 0.3}] [expr {$r20_bottom - 0.3}] [expr {$x + 0.25}] [expr {$r20_bottom + 0.3}]
    } else {
        rect m3 [expr {$x - 0.25}] [expr {$r20_bottom - 0.3}] [expr {$cpn_left + 0.3}] [expr {$r20_bottom + 0.3}]
    }
}

# ct: far ends of R5, out to the left edge on met2 above C_P for the pair's
# well
set y_ct [expr {$r5_top + 0.1}]
rect m1 [expr {$strip(1) - 0.5}] [expr {$y_ct - 0.5}] [expr {$strip(2) + 0.5}] [expr {$y_ct + 0.5}]
via1 $strip(1) $y_ct
rect m2 0 [expr {$y_ct - 0.16}] $strip(1) [expr {$y_ct + 0.16}]

# Dummies to vss, through a spine on each side down to the ring
foreach {i spine} [list 0 [expr {$res_left - 0.9}] 3 [expr {$core - $res_left + 0.5}]] {
    rect m1 $spine $ring [expr {$spine + 0.4}] [expr {$r5_top + 1.0}]
    foreach y [list $r20_bottom $r20_top $r5_bottom $r5_top] {
        set x1 [expr {min($spine, $strip($i))}]
        set x2 [expr {max($spine + 0.4, $strip($i))}]
        rect m1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    }
}

# ============================================================================
# Range switch
# ============================================================================
# MSW sits in its own n-well, tied to ct by the tap row below it and one
# strap from the centre tap of R5.

set well_bottom [expr {$y5 + $half5 + 1.24}]
set tap_bottom  [expr {$well_bottom + 0.2}]
set tap_top     [expr {$tap_bottom + 0.6}]
set msw_top     [expr {$tap_top + 0.6 + 10.0}]

# The stripes of MSW are left on li and strapped across by met1 bars, mp and
# mn in turn, because met1 along each stripe adds about 4 fF between mp and
# mn, which acts on the source nodes in the 5 V/V range.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt MSW w 10 l 0.35 nf 10 \
    {*}[dict merge $fet {full_metal 0 viasrc 0 viadrn 0}]
place_fet MSW 0.31 10 $xc $msw_top
set msw_bottom [expr {$msw_top - 10.0}]

rect nwell [expr {$xc - 3.6}] $well_bottom [expr {$xc + 3.6}] [expr {$msw_top + 0.5}]
tap_row nsd nsc [expr {$xc - 3.3}] $tap_bottom [expr {$xc + 3.3}] $tap_top
rect m1 [expr {$xc - 0.5}] [expr {$y_ct - 0.5}] [expr {$xc + 0.5}] [expr {$tap_bottom + 0.3}]

for {set k 0} {$k <= 10} {incr k} {
    set finger($k) [expr {$xc + ($k - 5) * 0.64}]
}

# Even bars and stripes are mp, odd ones mn.
set spine_mp [expr {$xc - 4.0}]
set spine_mn [expr {$xc + 4.0}]
for {set j 0} {$j < 8} {incr j} {
    set y [expr {$msw_bottom + 0.625 + 1.25 * $j}]
    if {$j % 2 == 0} {
        rect m1 [expr {$spine_mp - 0.2}] [expr {$y - 0.175}] [expr {$finger(10) + 0.2}] [expr {$y + 0.175}]
        set first 0
    } else {
        rect m1 [expr {$finger(1) - 0.2}] [expr {$y - 0.175}] [expr {$spine_mn + 0.2}] [expr {$y + 0.175}]
        set first 1
    }
    for {set k $first} {$k <= 10} {incr k 2} { pad mcon $finger($k) $y 0.17 0.17 }
}
set y_bus [expr {$msw_bottom + 0.625}]
foreach spine [list $spine_mp $spine_mn] {
    rect m1 [expr {$spine - 0.2}] [expr {$y_bus - 0.175}] [expr {$spine + 0.2}] [expr {$y_bus + 8.925}]
    via1 $spine $y_bus
    via2 $spine $y_bus
}
set x_mp [expr {$edge + $cap_w - 1.0}]
set x_mn [expr {$core - $x_mp}]
rect m3 [expr {$x_mp - 0.25}] [expr {$y_bus - 0.25}] [expr {$spine_mp + 0.25}] [expr {$y_bus + 0.25}]
rect m3 [expr {$x_mp - 0.25}] [expr {$cap_top - 0.3}] [expr {$x_mp + 0.25}] [expr {$y_bus + 0.25}]
rect m3 [expr {$spine_mn - 0.25}] [expr {$y_bus - 0.25}] [expr {$x_mn + 0.25}] [expr {$y_bus + 0.25}]
rect m3 [expr {$x_mn - 0.25}] [expr {$cap_top - 0.3}] [expr {$x_mn + 0.25}] [expr {$y_bus + 0.25}]

# Gate pads joined along the top
set gate_bar [expr {$msw_top + 0.205}]
rect m1 [expr {$finger(0) + 0.165}] $gate_bar [expr {$finger(10) - 0.165}] [expr {$gate_bar + 0.23}]

# ============================================================================
# Gate driver
# ============================================================================
# Beside the switch, above C_P on the sn side: nfets on the substrate, pfets
# in an n-well on vdd above them. Columns left to right: MGP1/MGN1,
# MGP0/MGN0, MBN0/MBN1, MBIAS.

set driver_left [expr {$x_mn + 1.0}]
set x_d [expr {$driver_left + 2.5}]
set x_c [expr {$x_d + 2.2}]
set x_b [expr {$x_c + 2.4}]
set x_a [expr {$x_b + 2.4}]

set vss_bottom [expr {$cap_top + 1.74}]
set vss_top    [expr {$vss_bottom + 0.6}]
set n_top      [expr {$vss_top + 0.6 + 6.0}]
set well_n     [expr {$n_top + 1.1}]
set vdd_bottom [expr {$well_n + 0.2}]
set vdd_top    [expr {$vdd_bottom + 0.6}]
set p_top      [expr {$vdd_top + 0.6 + 12.0}]
set height     [expr {max($p_top + 2.6, $msw_top + 2.6)}]
set width      [expr {max($width, $x_a + 4.9)}]

nfet MGN1 1 0.15 $x_d $n_top
nfet MGN0 6 1    $x_c $n_top
nfet MBN1 2 1    $x_b $n_top
pfet MGP1 sky130_fd_pr__pfet_01v8 2 0.15 $x_d $p_top
pfet MGP0 sky130_fd_pr__pfet_01v8 12 1   $x_c $p_top
pfet MBN0 sky130_fd_pr__pfet_01v8 4 1    $x_b $p_top
pfet MBIAS sky130_fd_pr__pfet_01v8 4 1   $x_a $p_top

tap_row psd psc [expr {$driver_left + 0.1}] $vss_bottom $width $vss_top
rect nwell [expr {$x_d - 1.9}] $well_n [expr {$x_a + 2.9}] [expr {$p_top + 0.9}]
tap_row nsd nsc [expr {$x_d - 1.5}] $vdd_bottom [expr {$x_a + 2.5}] $vdd_top

# Stripe centres and gate pad rows
set s_short 0.22
set s_long  0.645
set n_pad   [expr {$n_top + 0.16}]
set p_pad   [expr {$p_top + 0.205}]

# Sources to the rails
foreach {x bottom} [list [expr {$x_c + $s_long}] [expr {$n_top - 6}] [expr {$x_b + $s_long}] [expr {$n_top - 2}]] {
    rect m1 [expr {$x - 0.115}] [expr {$vss_bottom + 0.2}] [expr {$x + 0.115}] $bottom
}
foreach {x bottom} [list [expr {$x_c + $s_long}] [expr {$p_top - 12}] [expr {$x_b + $s_long}] [expr {$p_top - 4}] \
        [expr {$x_a + $s_long}] [expr {$p_top - 4}]] {
    rect m1 [expr {$x - 0.115}] [expr {$vdd_bottom + 0.2}] [expr {$x + 0.115}] $bottom
}

# nbias: gates of MBN1 and MGN0, drains of MBN1 and MBN0
rect m1 [expr {$x_c - 0.48}] $n_pad [expr {$x_b + 0.48}] [expr {$n_pad + 0.23}]
set x_nbias [expr {$x_b - $s_long}]
rect m1 [expr {$x_nbias - 0.115}] [expr {$n_top - 0.1}] [expr {$x_nbias + 0.115}] [expr {$n_pad + 0.1}]
via1 $x_nbias [expr {$n_pad + 0.19}]
via1 $x_nbias [expr {$p_top - 3.5}]
rect m2 [expr {$x_nbias - 0.16}] [expr {$n_pad + 0.19}] [expr {$x_nbias + 0.16}] [expr {$p_top - 3.5}]

# ibd: gates of MGP0, MBN0 and MBIAS, drain of MBIAS, up to the port
rect m1 [expr {$x_c - 0.48}] $p_pad [expr {$x_a + 0.48}] [expr {$p_pad + 0.23}]
set x_ibd [expr {$x_a - $s_long}]
rect m1 [expr {$x_ibd - 0.115}] [expr {$p_top - 0.1}] [expr {$x_ibd + 0.115}] [expr {$p_pad + 0.1}]
via1 $x_a [expr {$p_pad + 0.19}]
rect m2 [expr {$x_a - 0.16}] [expr {$p_pad + 0.19}] [expr {$x_a + 0.16}] $height

# gp and gn: drains of MGP0 and MGN0 to the sources of MGP1 and MGN1
rect m1 [expr {$x_d + $s_short - 0.115}] [expr {$p_top - 1.8}] [expr {$x_c - $s_long + 0.115}] [expr {$p_top - 1.4}]
rect m1 [expr {$x_d + $s_short - 0.115}] [expr {$n_top - 0.9}] [expr {$x_c - $s_long + 0.115}] [expr {$n_top - 0.5}]

# gate: drains of MGP1 and MGN1, across to the switch on met3
set x_gate [expr {$x_d - $s_short}]
set y_gate [expr {$gate_bar + 0.19}]
set x_land [expr {$xc + 2.56}]
via1 $x_gate [expr {$p_top - 0.7}]
via1 $x_gate [expr {$n_top - 0.5}]
rect m2 [expr {$x_gate - 0.16}] [expr {min($n_top - 0.5, $y_gate)}] [expr {$x_gate + 0.16}] \
    [expr {max($p_top - 0.7, $y_gate)}]
via2 $x_gate $y_gate
via1 $x_land $y_gate
via2 $x_land $y_gate
rect m3 $x_land [expr {$y_gate - 0.25}] $x_gate [expr {$y_gate + 0.25}]

# rng5_b: gates of MGP1 and MGN1, up to the port
set x_rng [expr {$x_d - 1.0}]
rect m1 [expr {$x_rng - 0.16}] $n_pad [expr {$x_d + 0.145}] [expr {$n_pad + 0.23}]
rect m1 [expr {$x_rng - 0.16}] $p_pad [expr {$x_d + 0.145}] [expr {$p_pad + 0.23}]
via1 $x_rng [expr {$n_pad + 0.19}]
via1 $x_rng [expr {$p_pad + 0.19}]
rect m2 [expr {$x_rng - 0.16}] [expr {$n_pad + 0.19}] [expr {$x_rng + 0.16}] $height

# vdd: tap row up to the port
set x_vdd [expr {$x_a + 1.8}]
via1 $x_vdd [expr {($vdd_bottom + $vdd_top) / 2.0}]
rect m2 [expr {$x_vdd - 0.16}] [expr {($vdd_bottom + $vdd_top) / 2.0}] [expr {$x_vdd + 0.16}] $height

# ============================================================================
# Substrate ring
# ============================================================================

tap_row psd psc 0 0 $width $ring
tap_row psd psc 0 [expr {$height - $ring}] $width $height
tap_row psd psc 0 0 $ring $height
tap_row psd psc [expr {$width - $ring}] 0 $width $height

set x_vss [expr {$x_a + 3.6}]
via1 $x_vss [expr {$height - $ring / 2.0}]
rect m2 [expr {$x_vss - 0.16}] [expr {$height - $ring / 2.0 - 0.19}] [expr {$x_vss + 0.16}] $height

# ============================================================================
# Ports
# ============================================================================

# The ring's implant reaches 0.125 um past its metal, so every port stub
# runs out to that edge of the cell.
set out 0.125
set top [expr {$height + $out}]
rect m4 -$out [expr {$plate_mid - 0.25}] [expr {$top_left + 0.5}] [expr {$plate_mid + 0.25}]
rect m2 -$out [expr {$y_ct - 0.16}] 0 [expr {$y_ct + 0.16}]
rect m4 [expr {$core - $top_left - 0.5}] [expr {$plate_mid - 0.25}] [expr {$width + $out}] [expr {$plate_mid + 0.25}]
foreach x [list $x_vdd $x_vss $x_rng $x_a] {
    rect m2 [expr {$x - 0.16}] [expr {$height - 0.3}] [expr {$x + 0.16}] $top
}

pin vdd    m2 [expr {$x_vdd - 0.16}] [expr {$top - 0.3}] [expr {$x_vdd + 0.16}] $top
pin vss    m2 [expr {$x_vss - 0.16}] [expr {$top - 0.3}] [expr {$x_vss + 0.16}] $top
pin sp     m4 -$out [expr {$plate_mid - 0.25}] [expr {0.3 - $out}] [expr {$plate_mid + 0.25}]
pin sn     m4 [expr {$width + $out - 0.3}] [expr {$plate_mid - 0.25}] [expr {$width + $out}] [expr {$plate_mid + 0.25}]
pin rng5_b m2 [expr {$x_rng - 0.16}] [expr {$top - 0.3}] [expr {$x_rng + 0.16}] $top
pin ibd    m2 [expr {$x_a - 0.16}] [expr {$top - 0.3}] [expr {$x_a + 0.16}] $top
pin ct     m2 -$out [expr {$y_ct - 0.16}] [expr {0.3 - $out}] [expr {$y_ct + 0.16}]

# ============================================================================
# Output
# ============================================================================

select top cell
save $cell
gds write $cell.gds
quit -noprompt
