# SIZES
# Switch pair rows: the fingers of each row add up to the schematic's nf and w.
set m1_rows 6
set m1_finger 5
set m1_nf 150
set m2_rows 4
set m2_finger 10
set m2_nf 160

set vss_strap_width 10.0   ;# M1 source strap, met3
set mid_strap_width 6.0    ;# MID strap, met3
set d_strap_width 10.0     ;# M2 drain strap, met3

set m2_row_strap_width 2.0  ;# M2 row straps, met2 and met3, each net
set m2_stripe_cover 70     ;# percent of each M2 stripe under met1

# Row devices: name, model, total w, l, nf, drain, gate, source.
# The body is VSS for an nfet and the source for a pfet, except for the
# pfets listed in pfet_bodies.
set pfet_bodies {xc0p1 vddl}

set logic_devices {
    xinp1  pfet_01v8       1    0.5  1  pdn              pd_slow    vddl
    xinn1  nfet_01v8       0.5  0.15 1  pdn              pd_slow    VSS
    xinp2  pfet_01v8       10   0.15 2  pdb              pdn        vddl
    xinn2  nfet_01v8       5    0.15 1  pdb              pdn        VSS
    xdbp1  pfet_01v8       1    0.15 1  bias_charge      pdb        vddl
    xdbn1  nfet_01v8       0.5  0.5  1  bias_ramp        pdb        VSS
    xdbp2  pfet_01v8       1    0.5  1  bias_late        bias_ramp  vddl
    xdbn2  nfet_01v8       0.5  0.5  1  bias_late        bias_ramp  VSS
    xdbp3  pfet_01v8       4    0.2  1  bias_on          bias_late  vddl
    xdbn3  nfet_01v8       2    0.15 1  bias_on          bias_late  VSS
    xdbp4  pfet_01v8       8    0.15 2  bias_off         bias_on    vddl
    xdbn4  nfet_01v8       4    0.15 1  bias_off         bias_on    VSS
    xdcp1  pfet_01v8       1    0.15 1  vc4_charge       pdb        vddl
    xdcn1  nfet_01v8       0.5  0.5  1  vc4_ramp         pdb        VSS
    xdcp2  pfet_01v8       1    0.5  1  vc4_late         vc4_ramp   vddl
    xdcn2  nfet_01v8       0.5  0.5  1  vc4_late         vc4_ramp   VSS
    xdcp3  pfet_01v8       8    0.2  2  vc4_on           vc4_late   vddl
    xdcn3  nfet_01v8       1    0.15 1  vc4_on           vc4_late   VSS
    xdcp4  pfet_01v8       4    0.15 1  vc4_off          vc4_on     vddl
    xdcn4  nfet_01v8       4    0.15 1  vc4_off          vc4_on     VSS
    xwp1   pfet_01v8       2    0.15 1  boost_n          bias_on    vddl
    xwp2   pfet_01v8       16   0.2  2  boost_n          vc4_off    vddl
    xwn1   nfet_01v8       1    0.15 1  boost_n          bias_on    boost_stack
    xwn2   nfet_01v8       1    0.15 1  boost_stack      vc4_off    VSS
}

set decoder_devices {
    xlop1  pfet_01v8       2    0.15 1  mode_low         mode1_b    vddl
    xlop0  pfet_01v8       2    0.15 1  mode_low         mode0_b    vddl
    xlon1  nfet_01v8       2    0.15 1  mode_low         mode1_b    low_stack
    xlon0  nfet_01v8       2    0.15 1  low_stack        mode0_b    VSS
    xc11p  pfet_01v8       2    0.15 1  code11           mode_low   vddl
    xc11n  nfet_01v8       1    0.15 1  code11           mode_low   VSS
    xc0p1  pfet_01v8       2    0.15 1  code00           mode1_b    code00_stack
    xc0p0  pfet_01v8       2    0.15 1  code00_stack     mode0_b    vddl
    xc0n1  nfet_01v8       1    0.15 1  code00           mode1_b    VSS
    xc0n0  nfet_01v8       1    0.15 1  code00           mode0_b    VSS
    xthp1  pfet_01v8       2    0.15 1  top_hold         mode_low   vddl
    xthp2  pfet_01v8       2    0.15 1  top_hold         boost_n    vddl
    xthn1  nfet_01v8       2    0.15 1  top_hold         mode_low   hold_stack
    xthn2  nfet_01v8       2    0.15 1  hold_stack       boost_n    VSS
    xrunp  pfet_01v8       4    0.15 1  run              pdb        vddl
    xrunn  nfet_01v8       2    0.15 1  run              pdb        VSS
    xtnp1  pfet_01v8       10   0.15 2  top_n            run        vddl
    xtnp2  pfet_01v8       10   0.15 2  top_n            top_hold   vddl
    xtnn1  nfet_01v8       10   0.15 2  top_n            run        top_stack
    xtnn2  nfet_01v8       10   0.15 2  top_stack        top_hold   VSS
}

set mode_inputs {
    xmi1p  pfet_01v8       1    0.5  1  mode1_n          mode1_slow vddl
    xmi1n  nfet_01v8       0.5  0.15 1  mode1_n          mode1_slow VSS
    xmb1p  pfet_01v8       2    0.15 1  mode1_b          mode1_n    vddl
    xmb1n  nfet_01v8       1    0.15 1  mode1_b          mode1_n    VSS
    xmi0p  pfet_01v8       1    0.5  1  mode0_n          mode0_slow vddl
    xmi0n  nfet_01v8       0.5  0.15 1  mode0_n          mode0_slow VSS
    xmb0p  pfet_01v8       2    0.15 1  mode0_b          mode0_n    vddl
    xmb0n  nfet_01v8       1    0.15 1  mode0_b          mode0_n    VSS
}

set thick_devices {
    xsw2   pfet_g5v0d10v5  320  0.5  32 vc2_top          top_n      vddf
    xpd2a  nfet_g5v0d10v5  80   0.5  8  vc2_pull         pdb        vc2_stack
    xpd2b  nfet_g5v0d10v5  80   0.5  8  vc2_stack        vc4_off    VSS
    xsw4   pfet_g5v0d10v5  40   0.5  4  vc4_top          vc4_off    vddf
    xpd4   nfet_g5v0d10v5  40   0.5  4  VC4              pdb        VSS
    xhd4   nfet_g5v0d10v5  2    0.5  1  VC4              vc4_off    VSS
    xswb   pfet_g5v0d10v5  10   0.5  1  switch_feed      bias_off   vddf
    xpsb   nfet_g5v0d10v5  10   0.5  1  switch_bias      bias_off   VSS
    xbsp   pfet_g5v0d10v5  40   0.5  4  switch_boost_top boost_n    vddf
    xbdp   pfet_g5v0d10v5  40   0.5  4  driver_boost_top boost_n    vddf
    xpb3   nfet_g5v0d10v5  10   0.5  1  VB3              bias_off   VSS
    xcsl   nfet_g5v0d10v5  160  0.5  16 code_sum         mode_low_hv code_base
    xlhp   pfet_g5v0d10v5  2    0.5  1  mode_low_hv      code11     vddf
    xlhn   nfet_g5v0d10v5  1    0.5  1  mode_low_hv      code11     VSS
    xsb2   nfet_g5v0d10v5  10   0.5  1  vc2_foot         code11     VSS
}

set code_mirror {
    xcpdi  pfet_g5v0d10v5  40   0.5  4  code_sum         code_sum   vddf
    xcpo   pfet_g5v0d10v5  250  0.5  25 VC2              code_sum   vddf
    xsnd   pfet_g5v0d10v5  40   0.5  4  sense_mirror     sense_mirror vddf
    xsno   pfet_g5v0d10v5  80   0.5  8  code_sum         sense_mirror vddf
}

set cascode_devices {
    xm4    nfet_g5v0d10v5  110  0.5  22 DRV              VC4        n3
}

# xrepd is a dummy beside the replica, with every terminal on VSS. LVS drops it
# as a shorted device.
set driver_devices {
    xm3    nfet_01v8       64   0.15 32 n3               G3         VSS
    xdio   nfet_01v8       6    0.15 3  IBIAS            IBIAS      VSS
    xcm00  nfet_01v8       22   0.15 11 code_base        IBIAS      VSS
    xcm01  nfet_01v8       30   0.15 15 code_a           IBIAS      VSS
    xcm10  nfet_01v8       68   0.15 34 code_b           IBIAS      VSS
    xcm0s  nfet_01v8       64   0.15 32 code_c           IBIAS      VSS
    xdil   nfet_01v8       12   0.15 6  IBIAS            IBIAS      diode_low
    xpdi   nfet_01v8       1    0.15 1  IBIAS            bias_off   VSS
    xbdr   nfet_01v8       72   0.15 36 VB3              VB3        driver_boost
    xbdw   nfet_01v8       40   0.15 4  driver_boost     vc4_off    VSS
    xbsr   nfet_01v8       60   0.15 12 switch_bias      switch_bias switch_clamp
    xbsw   nfet_01v8       40   0.15 4  switch_clamp     vc4_off    VSS
    xrepd  nfet_01v8       10   0.15 2  VSS              VSS        VSS
    xrep   nfet_01v8       50   0.15 10 switch_bias      switch_bias VSS
}

set mode_switches {
    xssh   nfet_01v8       80   0.15 16 g3_return        code00     VSS
    xdls   nfet_01v8       10   0.15 2  diode_low        mode_low   VSS
    xcsa   nfet_01v8       4    0.15 1  code_a           mode0_b    code_base
    xcsb   nfet_01v8       8    0.15 2  code_b           mode1_b    code_base
    xcsc   nfet_01v8       8    0.15 2  code_c           code00     code_base
}

# xrep2d is the M2 replica's dummy, every terminal on VSS like xrepd.
set replica_devices {
    xrep2d nfet_g5v0d10v5  10   0.5  1  VSS              VSS        VSS
    xrep2  nfet_g5v0d10v5  40   0.5  4  VC2              VC2        rep2_source
    xsns   nfet_g5v0d10v5  10   0.5  1  sense_mirror     VC2        sense_source
}

set replica_switch {
    xrsw   nfet_01v8       20   0.15 4  rep2_source      mode_low   VSS
    xsnw   nfet_01v8       5    0.15 1  sense_source     code00     VSS
}

# Resistors: name, width, l, first node, second node.
set resistors {
    xrsh  5p73 0.92 G3               VB3
    xrsl1 5p73 0.92 G3               g3_shunt
    xrsl2 5p73 0.92 G3               g3_shunt
    xrf1  5p73 1    VDD              vddf
    xrf2  5p73 1    VDD              vddf
    xrf3  5p73 1    VDD              vddf
    xrf4  5p73 1    VDD              vddf
    xrf5  5p73 1    VDD              vddf
    xrf6  5p73 1    VDD              vddf
    xrf7  5p73 1    VDD              vddf
    xrf8  5p73 1    VDD              vddf
    xrl1  0p35 15   vddf             vddl
    xrl2  0p35 47.5 vddl             logic_bleed1
    xrl3  0p35 47.5 logic_bleed1     logic_bleed2
    xrl4  0p35 47.5 logic_bleed2     logic_bleed3
    xrl5  0p35 47.5 logic_bleed3     logic_bleed4
    xrl6  0p35 47.5 logic_bleed4     logic_bleed5
    xrl7  0p35 47.5 logic_bleed5     VSS
    xrpd  0p35 19.1 PD               pd_slow
    xrdb  0p35 26.1 bias_charge      bias_ramp
    xrdc  0p35 31   vc4_charge       vc4_ramp
    xr2t  5p73 0.52 vc2_top          VC2
    xr2b  0p69 15.9 VC2              vc2_foot
    xr2p  5p73 2.4  VC2              vc2_pull
    xr4t  1p41 2.3  vc4_top          VC4
    xr4b  0p35 75   VC4              VSS
    xrsb  0p35 6.2  switch_feed      switch_bias
    xrg   1p41 2.26 switch_bias      G1
    xrbs  1p41 24.8 switch_boost_top switch_bias
    xrsu  0p35 49   switch_clamp     bias_on
    xrb   0p69 1.0  IBIAS            VB3
    xrbd  1p41 3.35 driver_boost_top VB3
    xrdu  0p35 49   driver_boost     bias_on
}

set mode_resistors {
    xrm1   0p35 19.1 MODE1            mode1_slow
    xrmp1a 0p35 47.5 MODE1            mode1_pull1
    xrmp1b 0p35 47.5 mode1_pull1      mode1_pull2
    xrmp1c 0p35 47.5 mode1_pull2      mode1_pull3
    xrmp1d 0p35 47.5 mode1_pull3      VSS
    xrm0   0p35 19.1 MODE0            mode0_slow
    xrmp0a 0p35 47.5 MODE0            mode0_pull1
    xrmp0b 0p35 47.5 mode0_pull1      mode0_pull2
    xrmp0c 0p35 47.5 mode0_pull2      mode0_pull3
    xrmp0d 0p35 47.5 mode0_pull3      VSS
}

# MIM arrays: prefix, units, side, rows, top plate, bottom plate, placement
# (next in line, above the PD logic at the earliest, or flush with the switch
# pair's right edge).
set capacitors {
    xcm1 1  7    1 mode1_slow  VSS next
    xcm0 1  7    1 mode0_slow  VSS next
    xcl  16 25   6 vddl        VSS logic
    xcpd 1  7    1 pd_slow     VSS next
    xcdb 1  15.7 1 bias_ramp   VSS next
    xcdc 1  22.2 1 vc4_ramp    VSS next
    xcf  32 25   6 vddf        VSS next
    xcsf 1  7    1 switch_feed VSS next
    xcsb 2  22.3 2 switch_bias VSS next
    xcb  4  25   4 VB3         VSS next
    xcsh 4  20   2 g3_shunt    g3_return next
    xc4  3  25   3 VC4         VSS next
    xc2  24 25   6 VC2         VSS right
}

# Channel tracks from the bottom up. pdb and pdn lie side by side. A quiet track separates
# each fast PD edge from the delay node that sits high-impedance at release, because the
# kick through the track coupling adds to the stress of the first delay pfet.
# Each slowed mode input lies between its pin and its own pull-down chain, which
# move with it, so the chains keep the decoder edges away from it.
set track_order {
    VSS VDD vddf PD pd_slow pdn pdb vddl bias_charge bias_ramp bias_late bias_on
    logic_bleed1 logic_bleed2 bias_off logic_bleed3 vc4_charge vc4_ramp vc4_late vc4_on
    vc4_off boost_n boost_stack logic_bleed4 logic_bleed5
    MODE1 mode1_slow mode1_pull1 mode1_pull2 mode1_pull3
    MODE0 mode0_slow mode0_pull1 mode0_pull2 mode0_pull3 vc2_foot
    mode1_n mode1_b mode0_n mode0_b low_stack mode_low code11 code00_stack code00
    hold_stack top_hold run top_stack top_n
    vc2_top vc2_pull vc2_stack VC2 vc4_top VC4 switch_feed switch_bias
    switch_boost_top switch_clamp driver_boost_top driver_boost
    rep2_source sense_source mode_low_hv code_sum sense_mirror code_base code_a code_b
    code_c diode_low VB3 IBIAS G3
    g3_shunt g3_return n3 DRV G1
}

# Coupling capacitor Cc
set coupling {xcc 2 22.3 2 G1 DRV}

set ports {VDD VSS PD MODE1 MODE0 IBIAS G3 DRV D G1 MID}

# GRID
set riser_width 0.44
set riser_pitch 1.0
set track_width 0.6
set track_pitch 1.4

# DRAWING HELPERS
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x0 $x1] x1 x0}
    if {$y0 > $y1} {lassign [list $y0 $y1] y1 y0}
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc centered {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

set placed {}

proc place {generator name x y args} {
    # gencell with a name already in use edits that instance instead of adding one.
    if {[lsearch -exact $::placed $name] >= 0} {error "two devices are named $name"}
    lappend ::placed $name
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    # The kit names a generated cell by a 30-bit hash of its parameters, and two
    # different devices of this cell collide. The instance name as an extra
    # parameter gives every device its own cell.
    magic::gencell sky130::$generator $name {*}$args tag $name
    set values [box values]
    set result {}
    foreach value $values {lappend result [expr {$value / 200.0}]}
    return $result
}

# Riser and drop records: net, x, y where the wire starts.
set risers {}
set drops {}
set columns {}

proc riser {net x y} {
    global risers columns
    lappend risers [list $net $x $y]
    lappend columns $x
}

proc drop {net x y} {
    global drops columns
    lappend drops [list $net $x $y]
    lappend columns $x
}

# First column at or right of x that keeps a riser pitch from every column in use.
proc free_column {x} {
    global columns riser_pitch
    while 1 {
        set clear 1
        foreach used $columns {
            if {abs($used - $x) < $riser_pitch} {set clear 0; break}
        }
        if {$clear} {return $x}
        set x [expr {$x + 0.5}]
    }
}

# Met2 bar from x0 to a riser column, with the via2 landing.
proc bar_to_riser {net x0 xr y height} {
    rect m2 $x0 [expr {$y - $height / 2.0}] [expr {$xr + 0.3}] [expr {$y + $height / 2.0}]
    centered via2 $xr $y 0.28 0.28
    riser $net $xr $y
}

# MOS GEOMETRY
# Finger pitch, contact-row offset and ring inset as the kit's generator draws
# them in Magic 8.3.629. A new generator must be measured again.
proc pitch_of {l} {
    if {$l < 0.19} {return 0.48}
    return [expr {$l + 0.29}]
}

proc pad_offset {model} {
    if {[string match pfet* $model]} {return 0.205}
    return 0.16
}

proc ring_inset {model} {
    if {$model eq "pfet_g5v0d10v5"} {return 0.475}
    return 0.265
}

# Via1 column over one S/D stripe between y0 and y1.
proc stripe_via {x y0 y1} {
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
}

# Gate bars over the top and bottom contact rows, each with a via1 at xv
# unless xv is empty.
proc gate_bars {model cx cy finger l nf x_left x_right xv} {
    set pitch [pitch_of $l]
    set a [pad_offset $model]
    set half_pad [expr {max(0.145, $l / 2.0 - 0.02)}]
    set g0 [expr {$cx - ($nf - 1) * $pitch / 2.0 - $half_pad}]
    set g1 [expr {$cx + ($nf - 1) * $pitch / 2.0 + $half_pad}]
    if {$x_left < $g0} {set g0 $x_left}
    if {$x_right > $g1} {set g1 $x_right}
    set top [expr {$cy + $finger / 2.0 + $a}]
    set bottom [expr {$cy - $finger / 2.0 - $a}]
    rect m1 $g0 $top $g1 [expr {$top + 0.36}]
    rect m1 $g0 $bottom $g1 [expr {$bottom - 0.36}]
    set yt [expr {$top + 0.18}]
    set yb [expr {$bottom - 0.18}]
    if {$xv ne ""} {
        centered via1 $xv $yt 0.26 0.26
        centered via1 $xv $yb 0.26 0.26
    }
    return [list $yt $yb $top $bottom]
}

# ROW DEVICE
# Straps every finger of one generated device and records its risers. Risers
# of a lower row pass through the rows above, so every column is a free one.
proc row_mos {name model w l nf drain gate source x {y 0.0}} {
    set finger [expr {double($w) / $nf}]
    set body [expr {[dict exists $::pfet_bodies $name] ? [dict get $::pfet_bodies $name] : ""}]
    if {$body ne "" && $finger < 2} {error "$name: a body tie needs fingers of 2 um or more"}
    if {$finger < 2 || $body ne ""} {
        set inset [ring_inset $model]
        set x [expr {[free_column [expr {$x + 2.0 - $inset - 0.8}]] + $inset + 0.8}]
    }
    set box [place sky130_fd_pr__$model $name $x $y w $finger l $l nf $nf \
        guard 1 topc 1 botc 1]
    lassign $box bx0 by0 bx1 by1
    set ::device_box($name) $box
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set cy [expr {($by0 + $by1) / 2.0}]
    set pitch [pitch_of $l]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set last [expr {$cx + $nf * $pitch / 2.0}]
    set col_d [free_column [expr {$bx1 + 0.8}]]
    set col_s [free_column [expr {$col_d + $::riser_pitch}]]
    set col_g [free_column [expr {$col_s + $::riser_pitch}]]

    if {$finger >= 2} {
        set d0 [expr {$cy + 0.2}]
        # Wide met2 needs 0.28 um to the gate bars above and below.
        set d1 [expr {$cy + $finger / 2.0 - 0.15}]
        set s0 [expr {$cy - $finger / 2.0 + 0.15}]
        set s1 [expr {$cy - 0.2}]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$first + $i * $pitch}]
            if {$i % 2 == 0} {stripe_via $sx $d0 $d1} else {stripe_via $sx $s0 $s1}
        }
        set yd [expr {($d0 + $d1) / 2.0}]
        set ys [expr {($s0 + $s1) / 2.0}]
        bar_to_riser $drain [expr {$first - 0.13}] $col_d $yd [expr {$d1 - $d0}]
        bar_to_riser $source [expr {$first - 0.13}] $col_s $ys [expr {$s1 - $s0}]
    } else {
        # A narrow single finger has room for one via row only, so the drain
        # leaves to the left and the source to the right.
        set col_d [expr {$bx0 - 0.8}]
        stripe_via $first [expr {$cy - 0.16}] [expr {$cy + 0.16}]
        stripe_via $last [expr {$cy - 0.16}] [expr {$cy + 0.16}]
        set ys $cy
        rect m2 [expr {$col_d - 0.3}] [expr {$cy - 0.2}] [expr {$first + 0.13}] [expr {$cy + 0.2}]
        centered via2 $col_d $cy 0.28 0.28
        riser $drain $col_d $cy
        bar_to_riser $source [expr {$last - 0.13}] $col_s $cy 0.4
    }

    set xv [expr {$last + 0.3}]
    lassign [gate_bars $model $cx $cy $finger $l $nf $first [expr {$last + 0.43}] $xv] yt yb
    rect m2 [expr {$xv - 0.13}] [expr {$yt - 0.18}] [expr {$col_g + 0.3}] [expr {$yt + 0.32}]
    rect m2 [expr {$xv - 0.13}] [expr {$yb - 0.32}] [expr {$col_g + 0.3}] [expr {$yb + 0.18}]
    centered via2 $col_g $yb 0.28 0.28
    centered via2 $col_g $yt 0.28 0.28
    riser $gate $col_g $yb

    # Well tie: the n-tap ring meets the source bar on its right side, or its
    # own column on the left.
    if {$body ne ""} {
        set xl [expr {$bx0 + [ring_inset $model]}]
        set col_b [expr {$bx0 - 0.8}]
        centered li $xl $cy 0.29 0.45
        centered mcon $xl $cy 0.17 0.17
        centered m1 $xl $cy 0.32 0.4
        centered via1 $xl $cy 0.26 0.26
        rect m2 [expr {$col_b - 0.3}] [expr {$cy - 0.2}] [expr {$xl + 0.13}] [expr {$cy + 0.2}]
        centered via2 $col_b $cy 0.28 0.28
        riser $body $col_b $cy
    } elseif {[string match pfet* $model]} {
        set xr [expr {$bx1 - [ring_inset $model]}]
        centered li $xr $ys 0.29 0.45
        centered mcon $xr $ys 0.17 0.17
        centered m1 $xr $ys 0.32 0.4
        centered via1 $xr $ys 0.26 0.26
    }
    return [expr {$col_g + 1.5}]
}

# ROW RESISTOR
proc row_res {name width l first second x {y 0.0}} {
    set box [place sky130_fd_pr__res_high_po_$width $name $x $y l $l]
    lassign $box bx0 by0 bx1 by1
    set ::device_box($name) $box
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set cy [expr {($by0 + $by1) / 2.0}]
    set col_a [free_column [expr {$bx1 + 0.8}]]
    set col_b [free_column [expr {$col_a + $::riser_pitch}]]
    set ya [expr {$cy + $l / 2.0 + 1.0}]
    set yb [expr {$cy - $l / 2.0 - 1.0}]
    foreach y [list $ya $yb] {
        centered m1 $cx $y 0.32 0.5
        centered via1 $cx $y 0.26 0.26
    }
    bar_to_riser $first [expr {$cx - 0.16}] $col_a $ya 0.44
    bar_to_riser $second [expr {$cx - 0.16}] $col_b $yb 0.44
    return [expr {$col_b + 1.5}]
}

# DEVICE ROWS
# One table left to right from x at height y. Returns the row's right end and top.
proc mos_row {table x y} {
    set top $y
    foreach {name model w l nf drain gate source} $table {
        set x [row_mos $name $model $w $l $nf $drain $gate $source $x $y]
        set top [expr {max($top, [lindex $::device_box($name) 3])}]
    }
    return [list $x $top]
}

proc res_row {table x y} {
    set top $y
    foreach {name width l first second} $table {
        set x [row_res $name $width $l $first $second $x $y]
        set top [expr {max($top, [lindex $::device_box($name) 3])}]
    }
    return [list $x $top]
}

# SUBSTRATE TAP RING
proc tap_ring {x0 y0 x1 y1} {
    set h 0.3
    foreach {a0 b0 a1 b1} [list \
            $x0 $y0 $x1 [expr {$y0 + 2 * $h}] \
            $x0 [expr {$y1 - 2 * $h}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + 2 * $h}] $y1 \
            [expr {$x1 - 2 * $h}] $y0 $x1 $y1] {
        rect psd $a0 $b0 $a1 $b1
        rect li $a0 $b0 $a1 $b1
    }
    foreach {a0 b0 a1 b1} [list \
            [expr {$x0 + 0.3}] [expr {$y0 + 0.15}] [expr {$x1 - 0.3}] [expr {$y0 + 0.45}] \
            [expr {$x0 + 0.3}] [expr {$y1 - 0.45}] [expr {$x1 - 0.3}] [expr {$y1 - 0.15}] \
            [expr {$x0 + 0.15}] [expr {$y0 + 0.3}] [expr {$x0 + 0.45}] [expr {$y1 - 0.3}] \
            [expr {$x1 - 0.45}] [expr {$y0 + 0.3}] [expr {$x1 - 0.15}] [expr {$y1 - 0.3}]] {
        rect psc $a0 $b0 $a1 $b1
    }
}

# Via stack from the ring's li up to met3 at (x, y).
proc ring_tie {x y} {
    centered mcon $x $y 0.17 0.17
    centered m1 $x $y 0.4 0.4
    centered via1 $x $y 0.26 0.26
    centered m2 $x $y 0.5 0.5
    centered via2 $x $y 0.28 0.28
}

# MIM ARRAY
# Units in columns of rows, with the met3 bottoms joined into one sheet and the
# top plates joined by met4 bridges to a bar below the array (side down) or
# above it (side up). The bar and the sheet each get one wire to the channel.
proc cap_array {prefix units side rows top_net bottom_net ax ay side_of_bar} {
    set pitch [expr {$side + 5.0}]
    set cols [expr {int(ceil(double($units) / $rows))}]
    set sheet_x1 0
    set sheet_y1 0
    set bridge [expr {min(4.0, $side / 3.0)}]
    for {set n 0} {$n < $units} {incr n} {
        set i [expr {$n / $rows}]
        set j [expr {$n % $rows}]
        set unit_name [expr {$units == 1 ? $prefix : "$prefix[expr {$n + 1}]"}]
        lassign [place sky130_fd_pr__cap_mim_m3_1 $unit_name \
            [expr {$ax + $i * $pitch}] [expr {$ay + $j * $pitch}] w $side l $side] x0 y0 x1 y1
        set sheet_x1 [expr {max($sheet_x1, $x1)}]
        set sheet_y1 [expr {max($sheet_y1, $y1)}]
        set plate_x [expr {$x0 + 0.2 + $side / 2.0}]
        set plate_y0 [expr {$y0 + 0.2}]
        set plate_y1 [expr {$plate_y0 + $side}]
        set last_in_column [expr {$j == $rows - 1 || $n == $units - 1}]
        if {$j > 0} {
            rect m4 [expr {$plate_x - $bridge / 2.0}] [expr {$plate_y0 - 5.6}] \
                [expr {$plate_x + $bridge / 2.0}] [expr {$plate_y0 + 1.0}]
        }
        if {$side_of_bar eq "down" && $j == 0} {
            rect m4 [expr {$plate_x - $bridge / 2.0}] [expr {$plate_y0 - 4.0}] \
                [expr {$plate_x + $bridge / 2.0}] [expr {$plate_y0 + 1.0}]
        }
        if {$side_of_bar eq "up" && $last_in_column} {
            set bar_y0 [expr {$ay + $rows * $pitch - 5.0 + 2.0}]
            rect m4 [expr {$plate_x - $bridge / 2.0}] [expr {$plate_y1 - 1.0}] \
                [expr {$plate_x + $bridge / 2.0}] [expr {$bar_y0 + 1.0}]
        }
    }
    rect m3 $ax $ay $sheet_x1 $sheet_y1
    set bar_x1 [expr {$ax + ($cols - 1) * $pitch + 0.2 + $side}]
    if {$side_of_bar eq "down"} {
        set bar_y [expr {$ay - 3.0}]
        set sheet_y [expr {$ay + 0.5}]
    } else {
        set bar_y [expr {$ay + $rows * $pitch - 5.0 + 3.0}]
        set sheet_y [expr {$sheet_y1 - 0.5}]
    }
    rect m4 [expr {$ax + 0.2}] [expr {$bar_y - 1.0}] $bar_x1 [expr {$bar_y + 1.0}]

    set xt [free_column [expr {$ax + 1.0}]]
    centered via3 $xt $bar_y 0.32 0.32
    drop $top_net $xt $bar_y
    set xb [free_column [expr {$sheet_x1 - 3.0}]]
    if {$xb > $sheet_x1 - 0.5} {set xb [free_column [expr {$ax + 3.0}]]}
    drop $bottom_net $xb $sheet_y
    return $sheet_x1
}

# SWITCH ROW
# Straps one generated row of the switch pair: drain stripes carry via1 in the upper half
# and source stripes in the lower half, each half collected by a met2 bar doubled in met3.
# With strap given, each bar is that wide and lies at the outer end of the fingers, away
# from the other. The drain bar runs right to drain_end and the source bar left to
# source_end. The gate bars reach out to gate_left or gate_right where given. Returns the
# gate bars' top and bottom edges.
proc switch_row {model cx cy finger l count drain_end source_end gate_left gate_right {strap ""}} {
    set pitch [pitch_of $l]
    set first [expr {$cx - $count * $pitch / 2.0}]
    set last [expr {$cx + $count * $pitch / 2.0}]
    set d0 [expr {$cy + 0.2}]
    set d1 [expr {$cy + $finger / 2.0 - 0.05}]
    set s0 [expr {$cy - $finger / 2.0 + 0.05}]
    set s1 [expr {$cy - 0.2}]
    if {$strap ne ""} {
        set d0 [expr {$d1 - $strap}]
        set s1 [expr {$s0 + $strap}]
    }
    for {set i 0} {$i <= $count} {incr i} {
        set sx [expr {$first + $i * $pitch}]
        if {$i % 2 == 0} {stripe_via $sx $d0 $d1} else {stripe_via $sx $s0 $s1}
    }
    foreach layer {m2 m3} {
        rect $layer [expr {$first - 0.13}] $d0 $drain_end $d1
        rect $layer $source_end $s0 [expr {$last + 0.13}] $s1
    }
    rect via2 $first [expr {$d0 + 0.05}] $last [expr {$d1 - 0.05}]
    rect via2 $first [expr {$s0 + 0.05}] $last [expr {$s1 - 0.05}]
    if {$gate_left eq ""} {set gate_left $first}
    if {$gate_right eq ""} {set gate_right $last}
    lassign [gate_bars $model $cx $cy $finger $l $count $gate_left $gate_right ""] \
        yt yb top bottom
    return [list $top $bottom]
}

# SWITCH PAIR
# M1 on the left with its source strap (VSS) at the outer edge, M2 on the
# right with its drain strap (D) at the cell's edge. Between them the MID
# strap joins M1's drain straps to M2's source straps and nothing else does.
proc switch_pair {bx} {
    global m1_rows m1_finger m1_nf m2_rows m2_finger m2_nf
    global m2_row_strap_width m2_stripe_cover
    global vss_strap_width mid_strap_width d_strap_width
    global vss_strap mid_strap d_strap

    set height 52.0
    set base 3.0
    set m1_pitch [expr {$height / $m1_rows}]
    set m2_pitch [expr {$height / $m2_rows}]
    if {$m1_nf % $m1_rows || $m2_nf % $m2_rows} {
        error "the switch fingers do not divide into equal rows"
    }
    set m1_count [expr {$m1_nf / $m1_rows}]
    set m2_count [expr {$m2_nf / $m2_rows}]

    set vss_x0 $bx
    set vss_x1 [expr {$bx + $vss_strap_width}]
    set spine1_x0 [expr {$vss_x1 + 0.6}]
    set spine1_x1 [expr {$spine1_x0 + 1.0}]
    set m1_x [expr {$spine1_x1 + 0.8}]

    # M1 rows
    set gate_low 1e9
    set gate_high -1e9
    set m1_right 0
    for {set r 0} {$r < $m1_rows} {incr r} {
        set y [expr {$base + $r * $m1_pitch}]
        lassign [place sky130_fd_pr__nfet_01v8 xm1_$r $m1_x $y w $m1_finger l 0.15 \
            nf $m1_count guard 1 topc 1 botc 1] x0 y0 x1 y1
        set ::device_box(xm1_$r) [list $x0 $y0 $x1 $y1]
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        lappend m1_centres $cx $cy
        set m1_right $x1
    }
    set mid_x0 [expr {$m1_right + 0.8}]
    set mid_x1 [expr {$mid_x0 + $mid_strap_width}]
    set m2_x [expr {$mid_x1 + 0.8}]

    foreach {cx cy} $m1_centres {
        lassign [switch_row nfet_01v8 $cx $cy $m1_finger 0.15 $m1_count \
            $mid_x0 $vss_x0 $spine1_x0 ""] top bottom
        set gate_low [expr {min($gate_low, $bottom - 0.36)}]
        set gate_high [expr {max($gate_high, $top + 0.36)}]
    }

    # M2 rows
    # Met1 covers only the upper part of each drain stripe and the lower part of each source
    # stripe, so that adjacent D and MID stripes face each other in met1 over a short length
    # only. Local interconnect carries the rest of the stripe, about 0.08 ohm more at D and at
    # MID, which the C-only extraction does not show.
    set m2_right 0
    set m2_top -1e9
    for {set r 0} {$r < $m2_rows} {incr r} {
        set y [expr {$base + $r * $m2_pitch}]
        lassign [place sky130_fd_pr__nfet_g5v0d10v5 xm2_$r $m2_x $y w $m2_finger l 0.5 \
            nf $m2_count guard 1 topc 1 botc 1 \
            viadrn -$m2_stripe_cover viasrc +$m2_stripe_cover] x0 y0 x1 y1
        lappend m2_centres [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
        set m2_right $x1
        set m2_top [expr {max($m2_top, $y1)}]
    }
    set spine2_x0 [expr {$m2_right + 0.6}]
    set spine2_x1 [expr {$spine2_x0 + 1.0}]
    set d_x0 [expr {$spine2_x1 + 0.6}]
    set d_x1 [expr {$d_x0 + $d_strap_width}]

    foreach {cx cy} $m2_centres {
        lassign [switch_row nfet_g5v0d10v5 $cx $cy $m2_finger 0.5 $m2_count \
            $d_x1 $mid_x1 "" $spine2_x1 $m2_row_strap_width] top bottom
        set gate_low [expr {min($gate_low, $bottom - 0.36)}]
        set gate_high [expr {max($gate_high, $top + 0.36)}]
    }

    # Gate spines on met1, leaving upwards to the channel
    set top [expr {$gate_high + 3.0}]
    set low [expr {$base - 1.0}]
    foreach {spine_x0 spine_x1 net} [list $spine1_x0 $spine1_x1 G1 $spine2_x0 $spine2_x1 VC2] {
        set xs [expr {($spine_x0 + $spine_x1) / 2.0}]
        rect m1 $spine_x0 $gate_low $spine_x1 $top
        centered via1 $xs [expr {$top - 0.5}] 0.26 0.26
        centered m2 $xs [expr {$top - 0.5}] 0.5 0.5
        centered via2 $xs [expr {$top - 0.5}] 0.28 0.28
        riser $net $xs [expr {$top - 0.5}]
    }

    # Main straps
    set vss_strap [list $vss_x0 0 $vss_x1 [expr {$gate_high - 0.5}]]
    set mid_strap [list $mid_x0 $low $mid_x1 [expr {$gate_high - 0.5}]]
    set d_strap [list $d_x0 $low $d_x1 [expr {$gate_high - 0.5}]]
    rect m3 {*}$vss_strap
    rect m3 {*}$mid_strap
    rect m3 {*}$d_strap

    # Tap ring, tied to the VSS strap along its bottom side. The ring is thin-oxide tap.
    # The thick-oxide marker that Magic writes around M2 reaches 0.185 um past M2's guard
    # ring, and the kit's rules keep that marker 0.18 um from thin diffusion and tap, so the
    # inner edge of the ring's top side stands 0.5 um above the box of M2's rows (guard
    # ring included). 0.6 um is the width of a side of the ring (tap_ring).
    set ring_top [expr {max($gate_high + 1.5, $m2_top + 0.5 + 0.6)}]
    tap_ring [expr {$bx - 2.0}] 0 [expr {$d_x1 + 2.0}] $ring_top
    for {set x [expr {$vss_x0 + 1.0}]} {$x < $vss_x1 - 0.5} {set x [expr {$x + 2.0}]} {
        ring_tie $x 0.3
    }
    set ::m1_span [list $m1_x $m1_right]
    set ::m2_span [list $m2_x $m2_right]
    set ::pair_top $top
    return [expr {$d_x1 + 2.0}]
}

# START
load pa_core
snap internal

# DEVICE ROW
set row_gap 3.0

# Mode block on the far side of the PD logic, so that the PD logic keeps short
# wires to its resistors.
lassign [res_row $mode_resistors 0.0 0.0] x top
lassign [mos_row [concat $mode_inputs $decoder_devices] [expr {$x + 5.0}] 0.0] x top
set logic_x $x
lassign [mos_row $logic_devices $x 0.0] x top
lassign [res_row $resistors [expr {$x + 5.0}] 0.0] x top

# Thick devices, with the code mirror above them
set thick_x [expr {$x + 5.0}]
lassign [mos_row $thick_devices $thick_x 0.0] x top
lassign [mos_row $code_mirror $thick_x [expr {$top + $row_gap}]] mirror_right top
set x [expr {max($x, $mirror_right)}]

# Driver, ringed by substrate taps
set x [expr {$x + 5.0}]
set driver_x0 $x
set x [expr {$x + 2.0}]
foreach {name model w l nf drain gate source} $cascode_devices {
    set x [row_mos $name $model $w $l $nf $drain $gate $source $x]
}

# Cc between the driver drain and the switch side. The channel is not placed
# yet, so its wires are recorded like risers.
set x [expr {[cap_array {*}$coupling [expr {$x + 4.0}] 0.0 up] + 5.0}]
lassign [mos_row $driver_devices $x 0.0] x top
set driver_top -1e9
foreach {name model w l nf drain gate source} [concat $cascode_devices $driver_devices] {
    set driver_top [expr {max($driver_top, [lindex $device_box($name) 3])}]
}

# Mode switches above the mirror diode
set switch_x [lindex $device_box(xdio) 0]
lassign [mos_row $mode_switches $switch_x [expr {$driver_top + $row_gap}]] switch_right top
if {$switch_right > $x} {error "the mode switches overhang the driver ring"}
set driver_top [expr {max($driver_top, $top)}]
tap_ring $driver_x0 -2.5 $x [expr {$driver_top + 1.5}]
set x [expr {$x + 3.0}]
set cell_right [switch_pair $x]

# Reserve the VSS strap's columns before the channel is drawn.
lassign $vss_strap vx0 vy0 vx1 vy1
for {set c $vx0} {$c <= $vx1} {set c [expr {$c + 0.5}]} {lappend columns $c}

# M2 replica over the middle of M2, and its switch over M1
set replica_y [expr {$pair_top + $row_gap}]
lassign $m2_span m2_x0 m2_x1
mos_row $replica_devices [expr {($m2_x0 + $m2_x1) / 2.0 - 6.0}] $replica_y
lassign $m1_span m1_x0 m1_x1
mos_row $replica_switch [expr {$m1_x0 + 1.0}] $replica_y

# CHANNEL
select top cell
lassign [box values] bx0 by0 bx1 by1
set channel_base [expr {$by1 / 200.0 + 4.0}]
set index 0
foreach net $track_order {
    set track_y($net) [expr {$channel_base + $index * $track_pitch}]
    incr index
}
set channel_top [expr {$channel_base + $index * $track_pitch + 2.0}]

# CAPACITOR STRIP
set ax 0.0
set ay [expr {$channel_top + 6.0}]
foreach {prefix units side rows top_net bottom_net placement} $capacitors {
    set pitch [expr {$side + 5.0}]
    set cols [expr {int(ceil(double($units) / $rows))}]
    if {$placement eq "logic"} {
        set ax [expr {max($ax, $logic_x)}]
    }
    if {$placement eq "right"} {
        set ax [expr {max($ax, $cell_right - ($cols - 1) * $pitch - $side - 1.86)}]
    }
    set ax [expr {[cap_array $prefix $units $side $rows $top_net $bottom_net $ax $ay down] + 6.0}]
}

# RISERS AND TRACKS
foreach record [concat $risers $drops] {
    lassign $record net x y
    set ty $track_y($net)
    rect m3 [expr {$x - $riser_width / 2.0}] [expr {min($y, $ty) - 0.2}] \
        [expr {$x + $riser_width / 2.0}] [expr {max($y, $ty) + 0.25}]
    centered via3 $x $ty 0.32 0.32
    lappend track_columns($net) $x
}
rect m3 $vx0 $vy1 $vx1 [expr {$track_y(VSS) + 0.3}]
rect via3 [expr {$vx0 + 0.3}] [expr {$track_y(VSS) - 0.16}] [expr {$vx1 - 0.3}] [expr {$track_y(VSS) + 0.16}]
lappend track_columns(VSS) $vx0 $vx1

foreach net $track_order {
    if {![info exists track_columns($net)]} continue
    set xs [lsort -real $track_columns($net)]
    set ty $track_y($net)
    rect m4 [expr {[lindex $xs 0] - 0.5}] [expr {$ty - $track_width / 2.0}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$ty + $track_width / 2.0}]
    set track_span($net) [list [lindex $xs 0] [lindex $xs end]]
    if {[lsearch $ports $net] < 0} {
        centered m4 [expr {[lindex $xs 0] + 0.2}] $ty 0.3 0.3
        label $net c m4
    }
}

# PORTS
set order 1
foreach net $ports {
    switch $net {
        VSS {lassign $vss_strap x0 y0 x1 y1; set layer m3}
        MID {lassign $mid_strap x0 y0 x1 y1; set layer m3}
        D {lassign $d_strap x0 y0 x1 y1; set layer m3}
        default {
            lassign $track_span($net) x0 x1
            set y0 [expr {$track_y($net) - 0.3}]
            set y1 [expr {$track_y($net) + 0.3}]
            set layer m4
        }
    }
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    centered $layer $xc $yc 0.3 0.3
    label $net c $layer
    port make $order
    incr order
}

select top cell
writeall force
quit -noprompt
