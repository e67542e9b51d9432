# ----------------------------------------------------------------------------
# csa_tia.tcl   Layout of the Cherry-Hooper transimpedance stage
# ----------------------------------------------------------------------------

# C_X plate side (um)
set plate 8.7

set cell csa_tia
file delete -force $cell.mag
units microns
snap internal
load $cell
source [file join [file dirname [info script]] procs.tcl]

# ============================================================================
# Helpers
# ============================================================================

# m2 strap across a row, 0.38 um high
proc strap {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
}

# m3 line between two via2 landings
proc spine {x y1 y2} {
    rect m3 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] \
        [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
    via2 $x $y1
    via2 $x $y2
}

proc bbox {instance} {
    select cell $instance
    return [box values]
}

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

set fet {guard 0 full_metal 1 diffcov 100 polycov 100 topc 1 botc 1 \
    viasrc 100 viadrn 100 viagate 100}

# Stripes left on li, for the devices on xp, xn, tp, tn, cp and cn: m1 along
# every stripe of a 0.15 um device adds about 10 fF between its drain and
# source, and m1 beside the sinks' gates couples nb into xp and xn.
set fet_li [dict merge $fet {full_metal 0 viasrc 0 viadrn 0}]

# A generated transistor, placed with its diffusion centred on x and y. The
# stripe pitch is L + 0.29 um, except that fingers of 0.15 um alternate their
# gate contacts and need 0.48 um.
proc mos {instance model w l nf x y {options ""}} {
    if {$options eq ""} { set options $::fet }
    box 0 0 0 0
    magic::gencell sky130::$model $instance w $w l $l nf $nf {*}$options
    lassign [bbox $instance] x1 y1 x2 y2
    select cell $instance
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]]um [grid [expr {$y - ($y2 - $y1) / 2.0}]]um
    set pitch [expr {$l + 0.29}]
    if {$l < 0.2 && $nf > 1} { set pitch 0.48 }
    set pmos [string match *pfet* $model]
    set ::dev($instance) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        gate [expr {$pmos ? 0.32 : 0.275}] \
        half [expr {max($l / 2.0 - 0.02, 0.145)}] \
        li [expr {![dict get $options full_metal]}]]
}

# Width of a diffusion of nf fingers
proc span {nf pitch} { return [expr {$nf * $pitch + 0.29}] }

proc get {instance key} {
    return [dict get $::dev($instance) $key]
}

proc stripe {instance k} {
    set pitch [get $instance pitch]
    return [expr {[get $instance x] - [get $instance nf] * $pitch / 2.0 + $k * $pitch}]
}

proc finger {instance f} {
    return [expr {[stripe $instance $f] + [get $instance pitch] / 2.0}]
}

proc top {instance} { return [expr {[get $instance y] + [get $instance w] / 2.0}] }
proc bottom {instance} { return [expr {[get $instance y] - [get $instance w] / 2.0}] }
proc left {instance} { return [expr {[stripe $instance 0] - 0.145}] }
proc right {instance} { return [expr {[stripe $instance [get $instance nf]] + 0.145}] }

# Landing on stripe k at height y, through mcon, m1 and via1 to m2
proc stripe_via {instance k y} {
    set x [stripe $instance $k]
    if {[get $instance li]} { pad mcon $x $y 0.17 0.17 }
    via1 $x $y
}

# Centre of the top or bottom row of gate contacts
proc gate_y {instance side} {
    if {$side eq "top"} {
        return [expr {[top $instance] + [get $instance gate]}]
    }
    return [expr {[bottom $instance] - [get $instance gate]}]
}

# m1 bar through the gate contacts on one side, from x1 to x2
proc gate_bar {instance side x1 x2} {
    set y [gate_y $instance $side]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Stripe k carried on m1 into the gate contact of finger f
proc stripe_to_gate {instance k f side} {
    set x [stripe $instance $k]
    set xf [finger $instance $f]
    set y [gate_y $instance $side]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.115}] [expr {[top $instance] - 0.5}] [expr {$x + 0.115}] [expr {$y + 0.115}]
        if {[get $instance li]} { pad mcon $x [expr {[top $instance] - 0.3}] 0.17 0.17 }
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {[bottom $instance] + 0.5}]
        if {[get $instance li]} { pad mcon $x [expr {[bottom $instance] + 0.3}] 0.17 0.17 }
    }
    rect m1 [expr {min($x, $xf)}] [expr {$y - 0.115}] [expr {max($x, $xf)}] [expr {$y + 0.115}]
}

# A dummy with its gate and every stripe joined on top, tied down at ytie
proc dummy_tie {instance ytie} {
    rect m1 [expr {[left $instance] + 0.03}] [top $instance] \
        [expr {[right $instance] - 0.03}] [expr {[gate_y $instance top] + 0.115}]
    for {set k 0} {$k <= [get $instance nf]} {incr k} {
        stripe_via $instance $k $ytie
    }
}

proc resistor {instance w l nx snake x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 $instance w $w wmin 1.0 l $l \
        nx $nx snake $snake m 1 guard 0
    select cell $instance
    move to ${x}um ${y}um
}

# The generator leaves the ends of a snake on li, so each landing there
# gets its own mcon.
proc head_contact {x y} {
    pad mcon $x $y 0.17 0.17
    pad m1 $x $y 0.32 0.38
}

# m1 over a dummy strip from one head to the other
proc strip_short {x w y1 y2} {
    rect m1 [expr {$x + 0.02}] [expr {$y1 + 0.06}] [expr {$x + $w - 0.02}] [expr {$y2 - 0.06}]
}

# Two snakes of the given strip count between two single-strip dummies, each
# dummy shorted and tied up to the ring
proc snake_pair {prefix strips length left bottom top} {
    set span  [expr {$strips * 2.48}]
    set dummy [format %.2f [expr {$length - 1.48}]]
    set right [expr {$left + 2.48 + 2 * $span}]
    resistor ${prefix}D0 2.0 $dummy 1 0 $left $bottom
    resistor ${prefix}P 2.0 $length $strips 1 [expr {$left + 2.48}] $bottom
    resistor ${prefix}N 2.0 $length $strips 1 [expr {$left + 2.48 + $span}] $bottom
    resistor ${prefix}D1 2.0 $dummy 1 0 $right $bottom
    foreach x [list $left $right] {
        strip_short $x 2.0 $bottom $top
        rect m1 [expr {$x + 0.6}] [expr {$top - 0.1}] [expr {$x + 1.4}] \
            [expr {$::height - $::ring / 2.0}]
    }
}

# ============================================================================
# Floorplan
# ============================================================================
# The sink resistors RS and the bias resistor RNB lie along the bottom, the
# steered sinks MQ and two rows of fixed sinks MS above them with RQ on the
# right, then C_X, M_A and R_F, with the cascodes, the PMOS loads and R_L
# above. Nets run on m2 straps along the rows and m3 spines across them.

set ring    0.6
set width   97.15
set height  127.1
set xc      29.45
set gap     0.6

set y_mq    56.0
set y_ms2   68.6
set y_ms1   78.6
set y_ma    91.0
set y_casc  103.6
set y_load  115.0

set x_nb    1.2
set x_snb   2.5
set x_ssp   12.0
set x_ssn   44.0
set x_xp    [expr {$xc - 2.5}]
set x_xn    [expr {$xc + 2.5}]
set x_cp    [expr {$xc - 4.0}]
set x_cn    [expr {$xc + 4.0}]
set x_tp    [expr {$xc - 1.5}]
set x_tn    [expr {$xc + 1.5}]

# ============================================================================
# Sink resistors
# ============================================================================
# Twenty strips of 2.83 um, ten in parallel for each of RSP and RSN, in the
# order ABBA five times between two narrow dummies. Far ends to vss along the
# bottom. The kit's generator stops at 2.85 um, and a strip of exactly that
# width takes the model of the 2.85 um resistor, so the strips are 2.83 um.

set rs_bottom 2.0
set rs_l      41
set rs_w      2.83
set rs_n      20
set rs_pitch  [expr {$rs_w + 0.48}]
set rs_left   5.98
set rs_right  [expr {$rs_left + $rs_n * $rs_pitch - 0.48}]
set rs_top    [expr {$rs_bottom + $rs_l + 4.16}]

resistor RSD0 1.0 $rs_l 1 0 [expr {$rs_left - 1.48}] $rs_bottom
resistor RS $rs_w $rs_l $rs_n 0 $rs_left $rs_bottom
resistor RSD1 1.0 $rs_l 1 0 [expr {$rs_right + 0.48}] $rs_bottom
strip_short [expr {$rs_left - 1.48}] 1.0 $rs_bottom $rs_top
strip_short [expr {$rs_right + 0.48}] 1.0 $rs_bottom $rs_top

set y_rs_ssp [expr {$rs_top - 1.6}]
set y_rs_ssn [expr {$rs_top - 0.6}]
strap $rs_left $rs_right $y_rs_ssp
strap $rs_left $rs_right $y_rs_ssn
for {set i 0} {$i < $rs_n} {incr i} {
    set side [string index ABBA [expr {$i % 4}]]
    set y [expr {$side eq "A" ? $y_rs_ssp : $y_rs_ssn}]
    foreach offset {0.8 2.03} {
        via1 [expr {$rs_left + $i * $rs_pitch + $offset}] $y
    }
}

# ============================================================================
# Bias resistor
# ============================================================================

set rnb_left 2.0
resistor RNB 1.0 23.3 1 0 $rnb_left $rs_bottom
set y_rnb_top [expr {$rs_bottom + 23.3 + 4.16 - 1.08}]

# vss along the bottom heads
rect m1 $rnb_left $ring [expr {$rs_right + 1.48}] [expr {$rs_bottom + 2.1}]

# ============================================================================
# Steered sinks
# ============================================================================
# MQP and MQN in the order ABBA, a dummy at each end

set mq_w   14
set mq_l   2.8
set mq_p   [expr {$mq_l + 0.29}]

set x 8.0
foreach {name nf} {MQD0 1 MQA0 2 MQB 4 MQA1 2 MQD1 1} {
    set w [span $nf $mq_p]
    mos $name sky130_fd_pr__nfet_01v8 $mq_w $mq_l $nf [expr {$x + $w / 2.0}] $y_mq
    set x [expr {$x + $w + $gap}]
}
set mq_end [expr {$x - $gap}]

set y_mq_sqp [expr {[bottom MQA0] + 0.55}]
set y_mq_sqn [expr {[bottom MQA0] + 1.55}]
set y_mq_xp  [expr {$y_mq - 3.0}]
set y_mq_vss $y_mq
set y_mq_xn  [expr {$y_mq + 3.0}]

foreach name {MQA0 MQB MQA1} {
    set nf [get $name nf]
    set drain [expr {[string match MQA* $name] ? $y_mq_xp : $y_mq_xn}]
    set source [expr {[string match MQA* $name] ? $y_mq_sqp : $y_mq_sqn}]
    for {set k 0} {$k <= $nf} {incr k} {
        stripe_via $name $k [expr {$k % 2 ? $drain : $source}]
    }
}
dummy_tie MQD0 $y_mq_vss
dummy_tie MQD1 $y_mq_vss

# RQ sits to the right of this row, so sqp and sqn run straight into it.
set rq_left 73.15
set rq_w    2.0
set rq_n    8
set rq_right [expr {$rq_left + 1.48 + $rq_n * 2.48 - 0.48}]
set rq_l    34.8
set rq_top  [expr {$y_mq - 7.0 + $rq_l + 4.16}]
set rq_bottom [expr {$y_mq - 7.0}]

strap [left MQA0] $rq_right $y_mq_sqp
strap [left MQA0] $rq_right $y_mq_sqn
strap [left MQA0] [right MQA1] $y_mq_xp
strap [left MQA0] [right MQA1] $y_mq_xn
strap [expr {$ring / 2.0}] $mq_end $y_mq_vss
via1 [expr {$ring / 2.0}] $y_mq_vss

# vcmc along the top gate contacts, out to the left edge on m2
set y_vcmc [gate_y MQA0 top]
gate_bar MQA0 top [expr {[finger MQA0 0] - [get MQA0 half]}] [expr {[finger MQA1 1] + [get MQA1 half]}]
via1 [finger MQA0 0] $y_vcmc
strap -0.125 [finger MQA0 0] $y_vcmc

# ============================================================================
# Steered sink resistors
# ============================================================================
# Eight strips of 2 um, four in parallel for each of RQP and RQN, ABBAABBA.

resistor RQD0 1.0 $rq_l 1 0 $rq_left $rq_bottom
resistor RQ $rq_w $rq_l $rq_n 0 [expr {$rq_left + 1.48}] $rq_bottom
resistor RQD1 1.0 $rq_l 1 0 [expr {$rq_right + 0.48}] $rq_bottom
strip_short $rq_left 1.0 $rq_bottom $rq_top
strip_short [expr {$rq_right + 0.48}] 1.0 $rq_bottom $rq_top
for {set i 0} {$i < $rq_n} {incr i} {
    set side [string index ABBA [expr {$i % 4}]]
    set y [expr {$side eq "A" ? $y_mq_sqp : $y_mq_sqn}]
    via1 [expr {$rq_left + 1.48 + $i * 2.48 + 1.0}] $y
}
rect m1 $rq_left [expr {$rq_top - 2.1}] [expr {$width - $ring}] [expr {$rq_top - 0.06}]

# ============================================================================
# Fixed sinks
# ============================================================================
# Two rows, ABBAABBA over BAABBAAB, in groups of two fingers (A or B) or
# four (AA or BB), a dummy at each end. The sink reference MBN1 sits at the
# left end of the lower row.

set ms_w 8
set ms_l 2
set ms_p [expr {$ms_l + 0.29}]

proc sink_row {row y x groups} {
    set names {}
    foreach {side nf} $groups {
        set name MS${row}$side[llength $names]
        set w [span $nf $::ms_p]
        set options [expr {$side eq "D" ? $::fet : $::fet_li}]
        mos $name sky130_fd_pr__nfet_01v8 $::ms_w $::ms_l $nf [expr {$x + $w / 2.0}] $y $options
        lappend names $name
        set x [expr {$x + $w + $::gap}]
    }
    return $names
}

set x_row [expr {4.0 + [span 1 $ms_p] + $gap}]
set row1 [sink_row 1 $y_ms1 $x_row {D 1 A 2 B 4 A 4 B 4 A 2 D 1}]
set row2 [sink_row 2 $y_ms2 $x_row {D 1 B 2 A 4 B 4 A 4 B 2 D 1}]
mos MBN1 sky130_fd_pr__nfet_01v8 8 2 1 [expr {4.0 + [span 1 $ms_p] / 2.0}] $y_ms2

foreach row [list $row1 $row2] y [list $y_ms1 $y_ms2] {
    set first [lindex $row 1]
    set last  [lindex $row end-1]
    strap [left $first] [right $last] [expr {$y - 3.0}]
    strap [left $first] [right $last] [expr {$y - 1.5}]
    strap [left $first] [right $last] [expr {$y + 1.5}]
    strap [left $first] [right $last] [expr {$y + 3.0}]
    strap [expr {$ring / 2.0}] [right [lindex $row end]] $y
    via1 [expr {$ring / 2.0}] $y

    foreach name [lrange $row 1 end-1] {
        set a [string match MS?A* $name]
        set drain  [expr {$a ? $y - 1.5 : $y + 1.5}]
        set source [expr {$a ? $y - 3.0 : $y + 3.0}]
        for {set k 0} {$k <= [get $name nf]} {incr k} {
            stripe_via $name $k [expr {$k % 2 ? $drain : $source}]
        }
    }
    dummy_tie [lindex $row 0] $y
    dummy_tie [lindex $row end] $y

    # nb along the top gate contacts, to the spine on m2
    set y_gate [gate_y $first top]
    set nf [get $last nf]
    gate_bar $first top [expr {[finger $first 0] - [get $first half]}] \
        [expr {[finger $last [expr {$nf - 1}]] + [get $last half]}]
    via1 [finger $first 0] $y_gate
    strap [expr {$x_nb - 0.2}] [finger $first 0] $y_gate
    via2 $x_nb $y_gate
}
set y_nb_low [gate_y MBN1 top]

# MBN1 is a diode: drain stripe into its gate contact, which joins the nb line
stripe_to_gate MBN1 1 0 top
via1 [finger MBN1 0] $y_nb_low

# snb: MBN1 source down to RNB on m3
set y_snb [expr {$y_ms2 - 2.6}]
stripe_via MBN1 0 $y_snb
via2 [stripe MBN1 0] $y_snb
rect m3 [expr {$x_snb - 0.25}] [expr {$y_snb - 0.25}] [stripe MBN1 0] [expr {$y_snb + 0.25}]
via1 [expr {$rnb_left + 0.5}] $y_rnb_top
spine $x_snb $y_rnb_top $y_snb

# ssp and ssn spines from both rows down to RS
spine $x_ssp $y_rs_ssp [expr {$y_ms1 - 3.0}]
via2 $x_ssp [expr {$y_ms2 - 3.0}]
spine $x_ssn $y_rs_ssn [expr {$y_ms1 + 3.0}]
via2 $x_ssn [expr {$y_ms2 + 3.0}]

# ============================================================================
# Input pair M_A
# ============================================================================
# One diffusion of 66 fingers, with a dummy at each end and 32 units of two
# fingers around their own drain in the order ABBA eight times. Neighbouring
# units share only a vss source stripe. xp has the inner gate bar below and
# the outer one above, xn the reverse, so that both see the same load.

set ma_nf 66
mos MA sky130_fd_pr__nfet_01v8_lvt 10 0.18 $ma_nf $xc $y_ma $fet_li
set ma_units {}
for {set u 0} {$u < 32} {incr u} {
    lappend ma_units [string index ABBA [expr {$u % 4}]]
}

set y_ma_vss0 [expr {$y_ma - 3.0}]
set y_ma_cp   [expr {$y_ma - 1.0}]
set y_ma_cn   [expr {$y_ma + 1.0}]
set y_ma_vss1 [expr {$y_ma + 3.0}]
set y_top_xp  [expr {[top MA] + 1.6}]
set y_top_xn  [expr {[top MA] + 0.7}]
set y_bot_xp  [expr {[bottom MA] - 0.7}]
set y_bot_xn  [expr {[bottom MA] - 1.6}]

strap [expr {$ring / 2.0}] [right MA] $y_ma_vss0
strap [expr {$ring / 2.0}] [right MA] $y_ma_vss1
via1 [expr {$ring / 2.0}] $y_ma_vss0
via1 [expr {$ring / 2.0}] $y_ma_vss1
strap [left MA] [right MA] $y_ma_cp
strap [left MA] [right MA] $y_ma_cn

foreach k [list 0 $ma_nf] { stripe_via MA $k $y_ma_vss0; stripe_via MA $k $y_ma_vss1 }
stripe_to_gate MA 0 0 bottom
stripe_to_gate MA $ma_nf [expr {$ma_nf - 1}] top

for {set u 0} {$u < 32} {incr u} {
    set side [lindex $ma_units $u]
    set drain [expr {2 * $u + 2}]
    stripe_via MA [expr {$drain - 1}] $y_ma_vss0
    stripe_via MA [expr {$drain - 1}] $y_ma_vss1
    stripe_via MA $drain [expr {$side eq "A" ? $y_ma_cp : $y_ma_cn}]

    # gate of the upper finger through the top row, the lower one the bottom
    set x_up [finger MA [expr {2 * $u + 1}]]
    set x_dn [finger MA [expr {2 * $u + 2}]]
    set y_up [expr {$side eq "A" ? $y_top_xp : $y_top_xn}]
    set y_dn [expr {$side eq "A" ? $y_bot_xp : $y_bot_xn}]
    rect m1 [expr {$x_up - 0.145}] [expr {[top MA] + 0.16}] [expr {$x_up + 0.145}] [expr {$y_up + 0.19}]
    rect m1 [expr {$x_dn - 0.145}] [expr {$y_dn - 0.19}] [expr {$x_dn + 0.145}] [expr {[bottom MA] - 0.16}]
    via1 $x_up $y_up
    via1 $x_dn $y_dn
}
stripe_via MA [expr {$ma_nf - 1}] $y_ma_vss0
stripe_via MA [expr {$ma_nf - 1}] $y_ma_vss1

strap [expr {[finger MA 1] - 0.2}] [expr {[finger MA 63] + 0.2}] $y_top_xp
strap [expr {[finger MA 1] - 0.2}] [expr {[finger MA 63] + 0.2}] $y_top_xn

# xp and xn spines: M_A's gate bars down to both sink rows and to MQ
spine $x_xp $y_mq_xp $y_top_xp
via2 $x_xp $y_bot_xp
via2 $x_xp [expr {$y_ms1 - 1.5}]
via2 $x_xp [expr {$y_ms2 - 1.5}]
spine $x_xn $y_mq_xn $y_top_xn
via2 $x_xn $y_bot_xn
via2 $x_xn [expr {$y_ms1 + 1.5}]
via2 $x_xn [expr {$y_ms2 + 1.5}]

# ============================================================================
# Feedback resistors
# ============================================================================
# RFP and RFN are four-strip snakes between two dummies, with both ends of a
# snake at the bottom. xp and xn are on the inner strips, next to M_A's lower
# gate bars, and tp and tn on the outer ones.

set rf_left   47.15
set rf_bottom [expr {[bottom MA] - 2.0}]
set rf_top    [expr {$rf_bottom + 41.02}]
snake_pair RF 4 38.34 $rf_left $rf_bottom $rf_top
set x_rf_tp [expr {$rf_left + 2.48 + 1.0}]
set x_rf_xp [expr {$rf_left + 2.48 + 7.44 + 1.0}]
set x_rf_xn [expr {$rf_left + 2.48 + 9.92 + 1.0}]
set x_rf_tn [expr {$rf_left + 2.48 + 9.92 + 7.44 + 1.0}]
set y_rf_t  [expr {$rf_bottom + 1.85}]

# xp and xn gate bars below M_A, from the left edge to R_F
strap -0.125 [expr {$x_rf_xp + 0.3}] $y_bot_xp
strap -0.125 [expr {$x_rf_xn + 0.3}] $y_bot_xn
foreach {x y} [list $x_rf_xp $y_bot_xp $x_rf_xn $y_bot_xn] {
    head_contact $x $y
    via1 $x $y
}

# ============================================================================
# Transimpedance capacitor
# ============================================================================
# C_X left of M_A. Its top plate (xp) comes down on m4, its bottom plate (xn)
# on m3, each to its own gate bar.

set cx_left   2.7
set cx_bottom [expr {[bottom MA] + 0.8}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CX w $plate l $plate
select cell CX
move to ${cx_left}um ${cx_bottom}um

set x_cx_xp [expr {$cx_left + $plate - 1.0}]
set x_cx_xn [expr {$x_cx_xp - 3.25}]
rect m4 [expr {$x_cx_xp - 0.25}] [expr {$y_bot_xp - 0.25}] [expr {$x_cx_xp + 0.25}] [expr {$cx_bottom + 1.0}]
via3 $x_cx_xp $y_bot_xp
via2 $x_cx_xp $y_bot_xp
rect m3 [expr {$x_cx_xn - 0.25}] [expr {$y_bot_xn - 0.25}] [expr {$x_cx_xn + 0.25}] [expr {$cx_bottom + 0.5}]
via2 $x_cx_xn $y_bot_xn

# ============================================================================
# Cascodes and their bias
# ============================================================================

set casc_nf 16
set casc_offset [expr {[span $casc_nf 0.59] / 2.0 + 0.535}]
mos MCP sky130_fd_pr__nfet_01v8_lvt 10 0.3 $casc_nf [expr {$xc - $casc_offset}] $y_casc $fet_li
mos MCN sky130_fd_pr__nfet_01v8_lvt 10 0.3 $casc_nf [expr {$xc + $casc_offset}] $y_casc $fet_li

set y_c_cp [expr {$y_casc - 3.0}]
set y_c_cn [expr {$y_casc - 1.5}]
set y_c_tp [expr {$y_casc + 1.5}]
set y_c_tn [expr {$y_casc + 3.0}]
strap [left MCP] [right MCN] $y_c_cp
strap [left MCP] [right MCN] $y_c_cn
for {set k 0} {$k <= $casc_nf} {incr k} {
    stripe_via MCP $k [expr {$k % 2 ? $y_c_tp : $y_c_cp}]
    stripe_via MCN $k [expr {$k % 2 ? $y_c_tn : $y_c_cn}]
}
spine $x_cp $y_ma_cp $y_c_cp
spine $x_cn $y_ma_cn $y_c_cn

# tp and tn out to the right edge, past R_F and R_L
strap [left MCP] [expr {$width + 0.125}] $y_c_tp
strap [left MCP] [expr {$width + 0.125}] $y_c_tn

# MBC1 and MBC2 stack the cascode bias. Both are bottom-aligned with the
# cascodes, so that MBC1's gate contact sits on vcas's lower bar.
set x_vcas [expr {[left MCP] - 0.6}]
set y_bias_n [expr {[bottom MCP] + 2.5}]
mos MBC1 sky130_fd_pr__nfet_01v8_lvt 5 0.15 1 [expr {$x_vcas - 1.22}] $y_bias_n
set y_bias_n2 [expr {[bottom MCP] + 5.0}]
mos MBC2 sky130_fd_pr__nfet_01v8_lvt 10 0.15 1 [expr {$x_vcas - 2.895}] $y_bias_n2

# vcas: both gate rows of the cascodes, joined at the left, and MBC1's drain.
# At L = 0.3 um every finger has a gate contact on both sides.
set casc_last [expr {$casc_nf - 1}]
gate_bar MCP top [expr {$x_vcas - 0.1}] [expr {[finger MCN $casc_last] + 0.145}]
gate_bar MCP bottom [expr {[finger MBC1 0] - 0.145}] [expr {[finger MCN $casc_last] + 0.145}]
rect m1 [expr {$x_vcas - 0.1}] [expr {[gate_y MCP bottom] - 0.115}] [expr {$x_vcas + 0.1}] \
    [expr {[gate_y MCP top] + 0.115}]
stripe_to_gate MBC1 1 0 bottom
stripe_to_gate MBC2 1 0 bottom

# vmid: MBC2's drain to MBC1's source
set y_vmid [expr {[bottom MCP] + 3.4}]
rect m1 [expr {[stripe MBC2 1] - 0.115}] [expr {$y_vmid - 0.1}] [expr {[stripe MBC1 0] + 0.115}] [expr {$y_vmid + 0.1}]

# MBC2's source to the ring
set y_c_vss [expr {[bottom MCP] + 1.4}]
stripe_via MBC2 0 $y_c_vss
strap [expr {$ring / 2.0}] [stripe MBC2 0] $y_c_vss
via1 [expr {$ring / 2.0}] $y_c_vss

# The top gate contacts of the two diodes are unused, and their small m1 is
# enlarged to the minimum area
foreach name {MBC1 MBC2} {
    set x [finger $name 0]
    rect m1 [expr {$x - 0.145}] [expr {[top $name] + 0.16}] [expr {$x + 0.145}] [expr {[top $name] + 0.56}]
}

# ============================================================================
# PMOS loads and their bias
# ============================================================================
# MLP and MLN share one diffusion, with sources on vdd and drains in the
# order ABBAABBA. The four bias pfets sit to the left, top-aligned, so that
# their gate contacts and the loads' lie on one row. That row is cut between
# MBC0 and MBIAS: MBIASN, MBN0 and MBC0 on ibt, MBIAS and the loads on ibl.
# MBC0 stands over MBC1, so that vcas drops straight down. The well reaches
# vdd only through its own tap row and one m2 strap.

mos ML sky130_fd_pr__pfet_01v8 10 0.5 16 $xc $y_load $fet_li
set y_bias_p [expr {[top ML] - 2.0}]
set x_mbc0 [expr {[stripe MBC1 1] - 0.395}]
mos MBIASN sky130_fd_pr__pfet_01v8 4 0.5 1 [expr {$x_mbc0 - 4.0}] $y_bias_p
mos MBN0 sky130_fd_pr__pfet_01v8 4 0.5 1 [expr {$x_mbc0 - 2.0}] $y_bias_p
mos MBC0 sky130_fd_pr__pfet_01v8 4 0.5 1 $x_mbc0 $y_bias_p
mos MBIAS sky130_fd_pr__pfet_01v8 4 0.5 1 [expr {$x_mbc0 + 2.0}] $y_bias_p

set y_l_vdd [expr {[top ML] - 1.0}]
set y_l_tp  [expr {$y_load - 1.0}]
set y_l_tn  [expr {$y_load - 3.0}]
set y_l_bias [expr {[top ML] - 3.0}]
strap -0.125 [right ML] $y_l_vdd
strap [left ML] [right ML] $y_l_tp
strap [left ML] [right ML] $y_l_tn
foreach d {0 1 2 3 4 5 6 7} side {A B B A A B B A} {
    stripe_via ML [expr {2 * $d + 1}] [expr {$side eq "A" ? $y_l_tp : $y_l_tn}]
}
for {set k 0} {$k <= 16} {incr k 2} { stripe_via ML $k $y_l_vdd }
foreach name {MBIASN MBN0 MBC0 MBIAS} { stripe_via $name 0 $y_l_vdd }

spine $x_tp $y_c_tp $y_l_tp
spine $x_tn $y_c_tn $y_l_tn

# ibt: MBIASN's drain into its gate, out to the left. The landing sits on
# MBN0's gate, because m1 of MBIASN's diode runs beside its own.
set y_ibt [gate_y ML top]
gate_bar MBIASN top [expr {[finger MBIASN 0] - 0.23}] [expr {[finger MBC0 0] + 0.23}]
stripe_to_gate MBIASN 1 0 top
via1 [finger MBN0 0] $y_ibt
strap -0.125 [finger MBN0 0] $y_ibt

# ibl: MBIAS's drain into the loads' gates, out to the left above ibt
set y_ibl [expr {$y_ibt + 0.6}]
gate_bar ML top [expr {[finger MBIAS 0] - 0.23}] [expr {[finger ML 15] + 0.23}]
stripe_to_gate MBIAS 1 0 top
rect m1 [expr {[finger MBIAS 0] - 0.115}] $y_ibt [expr {[finger MBIAS 0] + 0.115}] $y_ibl
via1 [finger MBIAS 0] $y_ibl
strap -0.125 [finger MBIAS 0] $y_ibl

# nb from MBN0 to its spine, vcas from MBC0 down to MBC1
stripe_via MBN0 1 $y_l_bias
strap [expr {$x_nb - 0.2}] [stripe MBN0 1] $y_l_bias
spine $x_nb $y_nb_low $y_l_bias
via2 $x_nb [gate_y [lindex $row1 1] top]

set y_mbc1 [expr {[bottom MCP] + 2.4}]
stripe_via MBC0 1 $y_l_bias
stripe_via MBC1 1 $y_mbc1
spine [stripe MBC0 1] $y_mbc1 $y_l_bias

# n-well, tap row and its strap to vdd. The tap row stands clear of ibl's
# landing above the gate row.
set well_left  [expr {[left MBIASN] - 1.0}]
set well_right [expr {[right ML] + 1.5}]
set y_tap      [expr {[top ML] + 1.9}]
rect nwell $well_left [expr {[bottom ML] - 0.7}] $well_right [expr {$y_tap + 1.0}]
tap_row nsd nsc [expr {$well_left + 0.5}] [expr {$y_tap - 0.3}] [expr {$well_right - 0.5}] [expr {$y_tap + 0.3}]
set x_well_strap [expr {[right ML] - 0.5}]
via1 $x_well_strap $y_tap
rect m2 [expr {$x_well_strap - 0.16}] $y_l_vdd [expr {$x_well_strap + 0.16}] $y_tap

# ============================================================================
# Load resistors
# ============================================================================
# RLP and RLN are two-strip snakes between two dummies, with their ends at
# the bottom, tp and tn outside and the centre tap tcm inside. Strips of
# 16.66 um extract as 33 um for each snake.

set rl_left   [expr {$rq_left + 1.0}]
set rl_strip  16.66
set rl_bottom [expr {$rq_top + 1.5}]
set rl_top    [expr {$rl_bottom + $rl_strip + 2.68}]
snake_pair RL 2 $rl_strip $rl_left $rl_bottom $rl_top
set x_rl_tp  [expr {$rl_left + 2.48 + 1.0}]
set x_rl_tn  [expr {$rl_left + 2.48 + 4.96 + 3.48}]
set y_rl_t   [expr {$rl_bottom + 1.1}]
set x_tcm [expr {$rl_left + 2.48 + 4.96 - 0.24}]
rect m1 [expr {$x_tcm - 0.9}] [expr {$y_rl_t - 0.19}] [expr {$x_tcm + 0.9}] [expr {$y_rl_t + 0.19}]
head_contact [expr {$x_tcm - 0.74}] $y_rl_t
head_contact [expr {$x_tcm + 0.74}] $y_rl_t

# tp and tn down to the ends of R_F and R_L
foreach x [list $x_rf_tp $x_rl_tp] {
    head_contact $x [expr {$x == $x_rf_tp ? $y_rf_t : $y_rl_t}]
    via1 $x [expr {$x == $x_rf_tp ? $y_rf_t : $y_rl_t}]
    spine $x [expr {$x == $x_rf_tp ? $y_rf_t : $y_rl_t}] $y_c_tp
}
foreach x [list $x_rf_tn $x_rl_tn] {
    head_contact $x [expr {$x == $x_rf_tn ? $y_rf_t : $y_rl_t}]
    via1 $x [expr {$x == $x_rf_tn ? $y_rf_t : $y_rl_t}]
    spine $x [expr {$x == $x_rf_tn ? $y_rf_t : $y_rl_t}] $y_c_tn
}

# ============================================================================
# Substrate ring
# ============================================================================

tap_row psd psc 0 0 $width $ring
tap_row psd psc 0 [expr {$height - $ring}] $width $height
tap_row psd psc 0 0 $ring $height
tap_row psd psc [expr {$width - $ring}] 0 $width $height

# Inner taps, so that no n-diffusion lies 15 um or more from a p-tap (LU.2)
set y_tap_mq [expr {[bottom MQA0] - 1.05}]
tap_row psd psc $ring [expr {$y_tap_mq - 0.25}] [expr {$mq_end + 1.0}] [expr {$y_tap_mq + 0.25}]
set y_tap_ms [expr {([top MBN1] + [bottom [lindex $row1 0]]) / 2.0}]
tap_row psd psc $ring [expr {$y_tap_ms - 0.25}] [expr {[right [lindex $row1 end]] + 1.0}] [expr {$y_tap_ms + 0.25}]
set y_tap_ma [expr {[top [lindex $row1 0]] + 1.15}]
tap_row psd psc $ring [expr {$y_tap_ma - 0.25}] [expr {$rf_left - 1.0}] [expr {$y_tap_ma + 0.25}]
set x_tap_c [expr {[right MCN] + 1.1}]
tap_row psd psc [expr {$x_tap_c - 0.3}] [bottom MCN] [expr {$x_tap_c + 0.3}] [expr {[top MCN] - 0.6}]
via1 $x_tap_c [expr {[bottom MCN] + 0.4}]
spine $x_tap_c $y_ma_vss1 [expr {[bottom MCN] + 0.4}]

# A second column left of MBC2 covers the cascode bias and MCP, on MBC2's
# source strap
set x_tap_l [expr {[left MBC2] - 1.1}]
tap_row psd psc [expr {$x_tap_l - 0.3}] [bottom MCP] [expr {$x_tap_l + 0.3}] [expr {[top MCP] - 0.6}]
via1 $x_tap_l $y_c_vss

# ============================================================================
# Ports
# ============================================================================
# The ring's implant reaches 0.125 um past its metal, so every port stub
# runs out to that edge of the cell.

set out 0.125
via1 [expr {$ring / 2.0}] 10.0
strap -$out [expr {$ring / 2.0}] 10.0

proc edge_pin {name y side} {
    if {$side eq "left"} {
        pin $name m2 -0.125 [expr {$y - 0.19}] 0.175 [expr {$y + 0.19}]
    } else {
        pin $name m2 [expr {$::width - 0.175}] [expr {$y - 0.19}] [expr {$::width + 0.125}] [expr {$y + 0.19}]
    }
}

edge_pin vss  10.0      left
edge_pin vcmc $y_vcmc   left
edge_pin xn   $y_bot_xn left
edge_pin xp   $y_bot_xp left
edge_pin vdd  $y_l_vdd  left
edge_pin ibt  $y_ibt    left
edge_pin ibl  $y_ibl    left
edge_pin tp   $y_c_tp   right
edge_pin tn   $y_c_tn   right

# ============================================================================
# Output
# ============================================================================

select top cell
save $cell
gds write $cell.gds
quit -noprompt
