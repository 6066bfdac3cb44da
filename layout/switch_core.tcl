# Magic script for switch_core: run from build/layout by make layout

# DEVICE SIZES (um, as in the switch_core schematic)
set cas_w 380.0         ;# sg13_hv_nmos cascode, each segment
set cas_l 0.45
set cas_nf 76
set seg0_w 300.0        ;# sg13_lv_nmos switch, segment 0
set seg0_nf 120
set seg_w 140.0         ;# sg13_lv_nmos switch, segments 1 to 3
set seg_nf 56
set sw_l 0.13
set drvp_w 24.0         ;# final stage pMOS
set drvp_nf 6
set drvn_w 16.0         ;# final stage nMOS
set drvn_nf 4
set drv_l 0.13
set cap_side 26.7       ;# cap_cmim, square

# The generator's full-height Via1 on a 0.45 um gate leaves its Metal2 0.15 um from the
# gate strip (M2.b), so the cascode's source and drain vias cover 90% of the finger.
set cas_via 90

# BUS WIDTHS
# The kit's average current densities are 2 mA/um for Metal2 to Metal5 and 15 mA/um for
# TopMetal1, 0.4 mA per Via1 to Via4 cut and 1.4 mA per TopVia1 cut. The drain bus, the
# strap x and the vss bus are each a 10 um TopMetal1 band (150 mA) over a 10 um stack of
# Metal3 to Metal5, twice the 75 mA switch peak. Each device reaches its band through a
# Metal3 plate as wide as the device, so no thin metal carries a sum of fingers.
set band 10.0
set vdd_band 4.0        ;# Metal3 and Metal4, driver supply only
set row_gap 1.0         ;# device edge to band
set col_gap 2.0         ;# between segment columns
set mid_margin 3.5      ;# shunt capacitor to its neighbouring columns
set drv_gap 2.5         ;# final stage nMOS to pMOS
set tap 0.6             ;# substrate tap contact width
# The two Metal3 plates of a cascode or switch meet at its centre line. Each is wider than
# 10 um over a run of more than 10 um, so they stand 0.6 um apart (M3.f); the final
# stages' plates are narrower and stand 0.3 um apart (M3.e asks 0.24 um).
set wide_gap 0.6
set narrow_gap 0.3

# HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# Makes a kit device cell and returns its name, width and height
proc device {kind args} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    load switch_core
    select top cell
    edit
    box values 0 0 0 0
    getcell $cell
    set bbox [box values]
    delete
    return [list $cell [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
                [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
}

# Places a device cell with its centre at (x, y)
proc place {device name x y} {
    lassign $device cell width height
    box position [snap [expr {$x - $width / 2.0}]] [snap [expr {$y - $height / 2.0}]]
    getcell $cell
    identify $name
    select clear
}

# Via2 on every source/drain stripe of a placed MOS with its centre at (x, y), into the
# upper half on stripes of parity upper and into the lower half on the others, starting
# 0.1 um inside the Metal3 plates that stand gap apart about the centre line
proc stripe_vias {x y finger_w l nf upper gap {cover 100}} {
    set pitch [expr {$l + 0.38}]
    if {$l >= 0.42} {
        set stripe [expr {($finger_w - 0.15) * $cover / 100.0}]
    } else {
        set stripe [expr {$finger_w - 0.36}]
    }
    set top [expr {$stripe / 2.0 - 0.005}]
    set start [expr {$gap / 2.0 + 0.1}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x + ($j - $nf / 2.0) * $pitch}]
        if {$j % 2 == $upper} {
            rect via2 [expr {$xs - 0.1}] [expr {$y + $start}] [expr {$xs + 0.1}] [expr {$y + $top}]
        } else {
            rect via2 [expr {$xs - 0.1}] [expr {$y - $top}] [expr {$xs + 0.1}] [expr {$y - $start}]
        }
    }
    return [expr {$nf / 2.0 * $pitch + 0.3}]
}

# Metal3 to TopMetal1 band with its via arrays
proc power_band {x1 y1 x2 y2 {top 1}} {
    foreach layer {m3 m4 m5} { rect $layer $x1 $y1 $x2 $y2 }
    set third [expr {($y2 - $y1) / 3.0}]
    rect via3 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y1 + $third - 0.2}]
    rect via4 [expr {$x1 + 0.4}] [expr {$y1 + $third + 0.2}] [expr {$x2 - 0.4}] [expr {$y2 - $third - 0.2}]
    if {$top} {
        rect m6 $x1 $y1 $x2 $y2
        rect via5 [expr {$x1 + 0.6}] [expr {$y2 - $third + 0.2}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]
    }
}

# Substrate tap strip from the kit's generator
proc subtap {x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    sg13g2::subconn_draw
}

# START
load switch_core
select top cell
edit
units microns
drc off

set hv [device sg13_hv_nmos w [expr {$cas_w / $cas_nf}] l $cas_l nf $cas_nf \
        conn_gates 1 gate_ring 1 guard 0 viasrc $cas_via viadrn $cas_via]
set lv0 [device sg13_lv_nmos w [expr {$seg0_w / $seg0_nf}] l $sw_l nf $seg0_nf \
        conn_gates 1 gate_ring 1 guard 0]
set lv [device sg13_lv_nmos w [expr {$seg_w / $seg_nf}] l $sw_l nf $seg_nf \
        conn_gates 1 gate_ring 1 guard 0]
set drvn [device sg13_lv_nmos w [expr {$drvn_w / $drvn_nf}] l $drv_l nf $drvn_nf \
        conn_gates 1 gate_ring 1 guard 0]
set drvp [device sg13_lv_pmos w [expr {$drvp_w / $drvp_nf}] l $drv_l nf $drvp_nf \
        conn_gates 1 gate_ring 1 guard 0]
set cap [device cap_cmim w $cap_side l $cap_side]

set hv_h [lindex $hv 2]
set lv_h [lindex $lv 2]
set n_h [lindex $drvn 2]
set p_h [lindex $drvp 2]
set drv_w [expr {max([lindex $drvn 1], [lindex $drvp 1])}]

# ROWS, BOTTOM UP
set ring_lo 0.0
set vdd_lo [expr {$ring_lo + $tap + 1.4}]
set vdd_hi [expr {$vdd_lo + $vdd_band}]
set y_p [expr {$vdd_hi + $row_gap + 0.5 + $p_h / 2.0}]
set y_n [expr {$y_p + $p_h / 2.0 + $drv_gap + $n_h / 2.0}]
set vss_lo [expr {$y_n + $n_h / 2.0 + $row_gap}]
set vss_hi [expr {$vss_lo + $band}]
set y_lv [expr {$vss_hi + $row_gap + $lv_h / 2.0}]
set x_lo [expr {$y_lv + $lv_h / 2.0 + $row_gap}]
set x_hi [expr {$x_lo + $band}]
set y_hv [expr {$x_hi + $row_gap + $hv_h / 2.0}]
set drain_lo [expr {$y_hv + $hv_h / 2.0 + $row_gap}]
set drain_hi [expr {$drain_lo + $band}]
set ring_hi [expr {$drain_hi + 1.4 + $tap}]

# COLUMNS, MIRRORED ABOUT THE CAPACITOR
set col_w [expr {max([lindex $hv 1], [lindex $lv0 1], [lindex $lv 1]) + $col_gap}]
set mid_w [expr {[lindex $cap 1] + 2 * $mid_margin}]
set left [expr {$tap + 1.4}]
set x0 [expr {$left + $col_w / 2.0}]
set x1 [expr {$x0 + $col_w}]
set x_mid [expr {$x1 + $col_w / 2.0 + $mid_w / 2.0}]
set x2 [expr {$x_mid + $mid_w / 2.0 + $col_w / 2.0}]
set x3 [expr {$x2 + $col_w}]
set right [expr {$x3 + $col_w / 2.0}]
set ring_r [expr {$right + 1.4 + $tap}]

# segment, column centre, side towards the capacitor
set segments [list [list 0 $x0 1] [list 1 $x1 1] [list 2 $x2 -1] [list 3 $x3 -1]]

# SEGMENTS
foreach segment $segments {
    lassign $segment index xc side
    set half_w [expr {$col_w / 2.0 - $col_gap / 2.0}]

    # cascode: drain up, strap down
    place $hv cas$index $xc $y_hv
    set reach [stripe_vias $xc $y_hv [expr {$cas_w / $cas_nf}] $cas_l $cas_nf 0 $wide_gap $cas_via]
    rect m3 [expr {$xc - $reach}] [expr {$y_hv + $wide_gap / 2.0}] [expr {$xc + $reach}] $drain_hi
    rect m3 [expr {$xc - $reach}] $x_lo [expr {$xc + $reach}] [expr {$y_hv - $wide_gap / 2.0}]

    # switch: strap up, vss down
    if {$index == 0} {
        set switch $lv0
        set finger [expr {$seg0_w / $seg0_nf}]
        set nf $seg0_nf
    } else {
        set switch $lv
        set finger [expr {$seg_w / $seg_nf}]
        set nf $seg_nf
    }
    place $switch sw$index $xc $y_lv
    set reach [stripe_vias $xc $y_lv $finger $sw_l $nf 1 $wide_gap]
    rect m3 [expr {$xc - $reach}] [expr {$y_lv + $wide_gap / 2.0}] [expr {$xc + $reach}] $x_hi
    rect m3 [expr {$xc - $reach}] $vss_lo [expr {$xc + $reach}] [expr {$y_lv - $wide_gap / 2.0}]

    # drain and strap bands over the column
    power_band [expr {$xc - $half_w}] $drain_lo [expr {$xc + $half_w}] $drain_hi
    power_band [expr {$xc - $half_w}] $x_lo [expr {$xc + $half_w}] $x_hi

    # final stages: two on segment 0, one elsewhere, output line up at the column centre
    set offset [expr {$drv_w / 2.0 + 1.5}]
    if {$index == 0} {
        set stages [list [list a [expr {$xc - $offset}] -1] [list b [expr {$xc + $offset}] 1]]
    } else {
        set stages [list [list "" [expr {$xc + $side * $offset}] $side]]
    }
    set out_lo $xc
    set out_hi $xc
    foreach stage $stages {
        lassign $stage suffix xd away
        place $drvn drvn$index$suffix $xd $y_n
        place $drvp drvp$index$suffix $xd $y_p
        set reach_n [stripe_vias $xd $y_n [expr {$drvn_w / $drvn_nf}] $drv_l $drvn_nf 0 $narrow_gap]
        set reach_p [stripe_vias $xd $y_p [expr {$drvp_w / $drvp_nf}] $drv_l $drvp_nf 1 $narrow_gap]
        set reach [expr {max($reach_n, $reach_p)}]
        rect m3 [expr {$xd - $reach_n}] [expr {$y_n + $narrow_gap / 2.0}] [expr {$xd + $reach_n}] $vss_hi
        rect m3 [expr {$xd - $reach_p}] $vdd_lo [expr {$xd + $reach_p}] [expr {$y_p - $narrow_gap / 2.0}]
        set out_lo [expr {min($out_lo, $xd - $reach)}]
        set out_hi [expr {max($out_hi, $xd + $reach)}]

        # input: Metal1 from both gate rings to a link on the far side
        set ring_n [expr {$xd + $away * ([lindex $drvn 1] / 2.0 - 0.1)}]
        set ring_p [expr {$xd + $away * ([lindex $drvp 1] / 2.0 - 0.1)}]
        set link [expr {$xd + $away * ($drv_w / 2.0 + 1.0)}]
        rect m1 [expr {min($ring_n, $link)}] [expr {$y_n - 0.25}] [expr {max($ring_n, $link)}] [expr {$y_n + 0.25}]
        rect m1 [expr {min($ring_p, $link)}] [expr {$y_p - 0.25}] [expr {max($ring_p, $link)}] [expr {$y_p + 0.25}]
        rect m1 [expr {$link - 0.25}] [expr {$y_p - 0.25}] [expr {$link + 0.25}] [expr {$y_n + 0.25}]
        set pre [expr {$index == 0 ? "pre0$suffix" : "pre$index"}]
        label_port $pre m1 [expr {$link - 0.25}] [expr {$y_p + 0.5}] [expr {$link + 0.25}] [expr {$y_n - 0.5}]

        # nwell over the pMOS and its tap on the vdd band
        set ntap_hi [expr {$y_p - $p_h / 2.0 - 0.5}]
        set ntap_lo [expr {$ntap_hi - 0.86}]
        rect nwell [expr {$xd - [lindex $drvp 1] / 2.0}] [expr {$ntap_lo - 0.5}] \
                [expr {$xd + [lindex $drvp 1] / 2.0}] [expr {$y_p + $p_h / 2.0}]
        set ntap_w [expr {[lindex $drvp 1] / 2.0 - 0.5}]
        rect nsc [expr {$xd - $ntap_w}] $ntap_lo [expr {$xd + $ntap_w}] $ntap_hi
        rect nsd [expr {$xd - $ntap_w - 0.07}] [expr {$ntap_lo - 0.07}] [expr {$xd + $ntap_w + 0.07}] [expr {$ntap_hi + 0.07}]
        rect m1 [expr {$xd - $ntap_w - 0.05}] $ntap_lo [expr {$xd + $ntap_w + 0.05}] $ntap_hi
        rect via1 [expr {$xd - $ntap_w + 0.1}] [expr {$ntap_lo + 0.1}] [expr {$xd + $ntap_w - 0.1}] [expr {$ntap_hi - 0.1}]
        rect m2 [expr {$xd - $ntap_w}] $ntap_lo [expr {$xd + $ntap_w}] $ntap_hi
        rect via2 [expr {$xd - $ntap_w + 0.1}] [expr {$ntap_lo + 0.1}] [expr {$xd + $ntap_w - 0.1}] [expr {$ntap_hi - 0.1}]
    }

    # output: one Metal3 region between nMOS and pMOS, Via2 down at the column centre,
    # Metal2 up to the switch's lower gate strip
    rect m3 $out_lo [expr {$y_p + $narrow_gap / 2.0}] $out_hi [expr {$y_n - $narrow_gap / 2.0}]
    set y_out [expr {($y_p + $y_n) / 2.0}]
    rect via2 [expr {$xc - 0.3}] [expr {$y_out - 0.3}] [expr {$xc + 0.3}] [expr {$y_out + 0.3}]
    set gate_strip [expr {$y_lv - $finger / 2.0 - 0.22}]
    rect m2 [expr {$xc - 0.35}] [expr {$y_out - 0.35}] [expr {$xc + 0.35}] [expr {$gate_strip + 0.1}]
    label_port gate$index m2 [expr {$xc - 0.35}] [expr {$vss_lo + 1.0}] [expr {$xc + 0.35}] [expr {$vss_hi - 1.0}]
}

# BANDS ACROSS THE CELL
set band_lo [expr {$x0 - $col_w / 2.0 + $col_gap / 2.0}]
set band_hi [expr {$x3 + $col_w / 2.0 - $col_gap / 2.0}]

# drain: TopMetal1 joins the halves over the capacitor
rect m6 $band_lo $drain_lo $band_hi $drain_hi
label_port drain m6 [expr {$x_mid - 2.0}] [expr {$drain_lo + 1.0}] [expr {$x_mid + 2.0}] [expr {$drain_hi - 1.0}]

# strap: Metal3 to TopMetal1 joins the columns of each half, TopMetal2 crosses the capacitor
set half_w [expr {$col_w / 2.0 - $col_gap / 2.0}]
power_band [expr {$x0 - $half_w}] $x_lo [expr {$x1 + $half_w}] $x_hi
power_band [expr {$x2 - $half_w}] $x_lo [expr {$x3 + $half_w}] $x_hi
set bridge_l [expr {$x1 + $half_w - 6.0}]
set bridge_r [expr {$x2 - $half_w + 6.0}]
rect m7 $bridge_l $x_lo $bridge_r $x_hi
rect via6 $bridge_l [expr {$x_lo + 0.5}] [expr {$bridge_l + 5.0}] [expr {$x_hi - 0.5}]
rect via6 [expr {$bridge_r - 5.0}] [expr {$x_lo + 0.5}] $bridge_r [expr {$x_hi - 0.5}]
label_port x m7 [expr {$x_mid - 2.0}] [expr {$x_lo + 1.0}] [expr {$x_mid + 2.0}] [expr {$x_hi - 1.0}]

# vss: the switch sources, the final nMOS, the capacitor's bottom plate and the ring
power_band [expr {$left - 1.4 - $tap}] $vss_lo [expr {$right + 1.4 + $tap}] $vss_hi
label_port vss m6 [expr {$x_mid - 2.0}] [expr {$vss_lo + 1.0}] [expr {$x_mid + 2.0}] [expr {$vss_hi - 1.0}]

# vdd
rect m3 $band_lo $vdd_lo $band_hi $vdd_hi
rect m4 $band_lo $vdd_lo $band_hi $vdd_hi
rect via3 [expr {$band_lo + 0.4}] [expr {$vdd_lo + 0.4}] [expr {$band_hi - 0.4}] [expr {$vdd_hi - 0.4}]
label_port vdd m4 [expr {$x_mid - 2.0}] [expr {$vdd_lo + 0.5}] [expr {$x_mid + 2.0}] [expr {$vdd_hi - 0.5}]

# CASCODE GATES
# Metal1 from ring to ring at the cascode's centre line
foreach {from to} [list $x0 $x1 $x1 $x2 $x2 $x3] {
    set a [expr {$from + [lindex $hv 1] / 2.0 - 0.1}]
    set b [expr {$to - [lindex $hv 1] / 2.0 + 0.1}]
    rect m1 $a [expr {$y_hv - 0.3}] $b [expr {$y_hv + 0.3}]
}
label_port vcas m1 [expr {$x_mid - 2.0}] [expr {$y_hv - 0.3}] [expr {$x_mid + 2.0}] [expr {$y_hv + 0.3}]

# SHUNT CAPACITOR
# top plate into the drain band, bottom plate down to the vss band on Metal5
set cap_y [expr {$drain_hi - 1.0 - [lindex $cap 2] / 2.0}]
place $cap shunt $x_mid $cap_y
set plate_lo [expr {$cap_y - [lindex $cap 2] / 2.0}]
if {$plate_lo - 1.64 < $vss_hi} {
    error "shunt capacitor reaches the vss band; widen the rows"
}
rect m5 [expr {$x_mid - 5.0}] [expr {$vss_hi - 1.0}] [expr {$x_mid + 5.0}] [expr {$plate_lo + 1.0}]

# SUBSTRATE TIES
# ring, and strips under the strap and vss bands joined to it on Metal1
set ring_l 0.0
subtap $ring_l $ring_lo $ring_r [expr {$ring_lo + $tap}]
subtap $ring_l [expr {$ring_hi - $tap}] $ring_r $ring_hi
subtap $ring_l $ring_lo [expr {$ring_l + $tap}] $ring_hi
subtap [expr {$ring_r - $tap}] $ring_lo $ring_r $ring_hi
foreach y [list [expr {($x_lo + $x_hi) / 2.0}] [expr {($vss_lo + $vss_hi) / 2.0}]] {
    subtap $ring_l [expr {$y - $tap / 2.0}] $ring_r [expr {$y + $tap / 2.0}]
}
foreach xr [list $ring_l [expr {$ring_r - $tap}]] {
    rect m2 $xr [expr {$vss_lo + 0.5}] [expr {$xr + $tap}] [expr {$vss_hi - 0.5}]
    rect via1 [expr {$xr + 0.1}] [expr {$vss_lo + 0.7}] [expr {$xr + $tap - 0.1}] [expr {$vss_hi - 0.7}]
    rect via2 [expr {$xr + 0.1}] [expr {$vss_lo + 0.7}] [expr {$xr + $tap - 0.1}] [expr {$vss_hi - 0.7}]
}

# OUTPUT
select top cell
puts "switch_core [snap $ring_r] x [snap $ring_hi] um"
gds write switch_core.gds
quit -noprompt
