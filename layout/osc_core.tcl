# osc_core: the oscillator core of pinclock, drawn.
# Magic batch script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   layout/osc_core.tcl   (run from build/layout; `make layout` does it). Writes osc_core.gds there.
# Every device is the kit's own generator (sky130::*_draw through magic::gencell); the wiring is
# straight metal painted here. Schematic: blocks/osc_core.spice.
#
# Floorplan: rows of devices (bottom to top) with a gap between rows; each gap holds horizontal
# metal4 tracks, one a net. Inside a device: metal1 gate comb (a bar over each row of gate
# contacts, joined on the left), metal2 bars over the drain and source stripes (via1 on their own
# stripes), metal1 strip on the guard ring. Each terminal leaves on a vertical metal3 drop into the
# gap above or below and lands on its net's track with a via3. Nets in more than one gap climb on
# metal3 risers outside the rows (left: tp-side plates and gates, finger codes; right: tn-side plates
# and gates, band codes, supplies). The tank nodes tp and tn run on wide metal4 tracks and on two metal5 straps, tp left of
# the axis x = 0 and tn right of it; every tp-side part is the mirror image of its tn-side part,
# and the gm pairs are drawn common-centroid, bit by bit (half of A, B, half of A).

snap internal
tech unlock *
cellname rename (UNNAMED) osc_core
load osc_core
snap internal

# ---------------------------------------------------------------- geometry, in um
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# a square centred at (x, y), half size h
proc S {layer x y h} { R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# a via with its pads: metals first, the cut (Magic's contact type, its box holding the kit's
# enclosures) last. via1's pads stretch along y (stripes and gate stubs run that way).
proc R2 {layer x y hx hy} { R $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }
proc via1 {x y} { R2 m1 $x $y 0.13 0.165; R2 m2 $x $y 0.13 0.165; S via1 $x $y 0.13 }
proc via2 {x y} { S m2 $x $y 0.19; S m3 $x $y 0.19; S via2 $x $y 0.14 }
proc via3 {x y} { S m3 $x $y 0.19; S m4 $x $y 0.19; S via3 $x $y 0.16 }
proc via4 {x y} { S m4 $x $y 0.8;  S m5 $x $y 0.8;  S via4 $x $y 0.59 }

# ---------------------------------------------------------------- rows and gaps
# Row r lies between gap r-1 (below) and gap r (above). A terminal is {net u} (to the gap above) or
# {net d} (below). X: the cursor along the row; Y: the row's bottom.
set drops {}
set tabs {}
set ROW 0
set X 0.0
set Y 0.0
proc tgap {t} { global ROW; expr {[lindex $t 1] eq "u" ? $ROW : $ROW - 1} }
proc tside {t} { expr {[lindex $t 1] eq "u" ? 1 : -1} }
proc drop {t x y} {
    global drops
    lappend drops [list [lindex $t 0] [tgap $t] $x $y [expr {[tside $t] > 0 ? "lo" : "hi"}]]
}

# a kit device with its bounding box's lower-left at (X, Y); returns that box (um)
proc gen {type name args} {
    global X Y
    box values [u $X] [u $Y] [u $X] [u $Y]
    magic::gencell sky130::$type $name {*}$args
    snap internal
    # the generators centre some devices on the box: move the cell so its box starts at (X, Y)
    select cell $name
    move to [u $X] [u $Y]
    select cell $name
    set b [box values]
    select clear
    set bb {}
    foreach v $b { lappend bb [expr {$v/200.0}] }
    return $bb
}
proc ring {bb} {
    lassign $bb x1 y1 x2 y2
    list [expr {$x1+0.18}] [expr {$y1+0.18}] [expr {$x2-0.18}] [expr {$y2-0.18}]
}

# the guard ring's metal1 strip on the side toward terminal t's gap, its contacts, and a via stack
# off the ring's right end
proc ringtap {r t} {
    lassign $r x1 y1 x2 y2
    set side [tside $t]
    if {$side < 0} { set yc [expr {$y1 + 0.085}] } else { set yc [expr {$y2 - 0.085}] }
    R m1 [expr {$x1 + 0.1}] [expr {$yc - 0.115}] [expr {$x2 + 1.0}] [expr {$yc + 0.115}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.6}]} {
        S viali $x $yc 0.085
    }
    set xb [expr {$x2 + 0.7}]
    via1 $xb $yc
    set yv [expr {$yc + $side * 0.55}]
    R m2 [expr {$xb - 0.19}] $yc [expr {$xb + 0.19}] $yv
    via2 $xb $yv
    drop $t $xb $yv
}

# a kit MOS: nf fingers of w um; drain on the odd stripes, source on the even ones
set PITCH {0.15 0.48 0.35 0.64}
proc mos {type name w l nf d g s b} {
    global PITCH X
    set p [dict get $PITCH $l]
    set r [ring [gen $type $name w $w l $l nf $nf m 1]]
    lassign $r rx1 ry1 rx2 ry2
    set cx [expr {($rx1+$rx2)/2.0}]
    set cy [expr {($ry1+$ry2)/2.0}]
    set h [expr {$w/2.0}]
    if {$nf == 1} { set xs [list [expr {$cx-0.22}] [expr {$cx+0.22}]] } else {
        set xs {}
        for {set j 0} {$j <= $nf} {incr j} { lappend xs [expr {$cx + ($j - $nf/2.0)*$p}] }
    }
    # gate comb: a metal1 bar over each row of gate contacts, joined left of the ring
    set xl [expr {$rx1 - 0.9}]
    set xe [expr {[lindex $xs end] - $p/2.0 + 0.3}]
    R m1 $xl [expr {$cy+$h+0.15}] $xe [expr {$cy+$h+0.45}]
    R m1 $xl [expr {$cy-$h-0.45}] $xe [expr {$cy-$h-0.15}]
    R m1 $xl [expr {$cy-$h-0.45}] [expr {$xl+0.3}] [expr {$cy+$h+0.45}]
    set xg [expr {$xl + 0.15}]
    via1 $xg $cy
    set yv [expr {$cy + 0.55*[tside $g]}]
    R m2 [expr {$xg-0.19}] $cy [expr {$xg+0.19}] $yv
    via2 $xg $yv
    drop $g $xg $yv
    if {$nf == 1} {
        lassign $xs x0 x1
        via1 $x0 $cy; via1 $x1 $cy
        R m2 [expr {$x0-0.75}] [expr {$cy-0.2}] [expr {$x0+0.13}] [expr {$cy+0.2}]
        R m2 [expr {$x1-0.13}] [expr {$cy-0.2}] [expr {$x1+0.75}] [expr {$cy+0.2}]
        via2 [expr {$x0-0.55}] $cy; drop $s [expr {$x0-0.55}] $cy
        via2 [expr {$x1+0.55}] $cy; drop $d [expr {$x1+0.55}] $cy
    } else {
        # metal2 bars: drain in the upper half, source in the lower half, or the other way round
        # when the drain leaves downward and the source upward (no drop crosses the other bar)
        set yd [expr {$cy + $w/4.0}]
        set ys [expr {$cy - $w/4.0}]
        if {[tside $d] < 0 && [tside $s] > 0} { lassign [list $ys $yd] yd ys }
        foreach yb [list $yd $ys] {
            R m2 [expr {[lindex $xs 0]-0.19}] [expr {$yb-0.2}] [expr {[lindex $xs end]+0.19}] [expr {$yb+0.2}]
        }
        for {set j 0} {$j <= $nf} {incr j} {
            if {$j % 2} { via1 [lindex $xs $j] $yd } else { via1 [lindex $xs $j] $ys }
        }
        # drops: drain ones over source stripes (0, 8, 16 ...), source ones over drain stripes
        # (5, 13 ...; 3 or 1 in a narrow device), clear of each other's via2
        for {set j 0} {$j <= $nf} {incr j 8} {
            via2 [lindex $xs $j] $yd; drop $d [lindex $xs $j] $yd
        }
        set j0 [expr {$nf >= 8 ? 5 : ($nf >= 4 ? 3 : 1)}]
        for {set j $j0} {$j < $nf} {incr j 8} {
            via2 [lindex $xs $j] $ys; drop $s [lindex $xs $j] $ys
        }
    }
    ringtap $r $b
    set X [expr {$rx2 + 2.6}]
}

# res_high_po of width w (0.35, 1.41, 2.85) and length l; body on vss
proc res {name w l top bot b} {
    global X
    set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set r [ring [gen $type $name w $w l $l]]
    lassign $r rx1 ry1 rx2 ry2
    set cx [expr {($rx1+$rx2)/2.0}]
    set cy [expr {($ry1+$ry2)/2.0}]
    foreach sgn {1 -1} t [list $top $bot] {
        set ty [expr {$cy + $sgn*($l/2.0 + 1.0)}]
        R m1 [expr {$cx-0.13}] [expr {$ty-0.4}] [expr {$cx+0.13}] [expr {$ty+0.4}]
        via1 $cx $ty
        set yv [expr {$ty + $sgn*0.55}]
        R m2 [expr {$cx-0.19}] $ty [expr {$cx+0.19}] $yv
        via2 $cx $yv
        drop $t $cx $yv
    }
    ringtap $r $b
    set X [expr {$rx2 + 2.6}]
}

# MIM array of nx units w x w: top plates (tp or tn) get metal4 tabs to their track in the gap
# above; bottom plates are joined by a 1 um metal3 strip along their lower edge and dropped at the array's centre to the gap below.
proc mim {name w nx top bot} {
    global X tabs ROW
    lassign [gen sky130_fd_pr__cap_mim_m3_1 $name w $w l $w nx $nx ny 1] bx1 by1 bx2 by2
    set cy [expr {($by1+$by2)/2.0}]
    set hp [expr {$w/2.0 + 0.2}]
    R m3 $bx1 [expr {$cy-$hp}] $bx2 [expr {$cy-$hp+1.0}]
    set pitch [expr {$w + 3.06}]
    set tw [expr {$w > 8 ? 2.0 : 1.0}]
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {$bx1 + 0.2 + $i*$pitch + $w/2.0}]
        lappend tabs [list $top $ROW [expr {$xc-$tw}] [expr {$cy+$w/2.0-0.6}] [expr {$xc+$tw}] lo]
    }
    set xd [expr {($bx1+$bx2)/2.0}]
    R m3 [expr {$xd-0.5}] [expr {$cy-$hp-0.6}] [expr {$xd+0.5}] [expr {$cy-$hp}]
    drop [list $bot d] $xd [expr {$cy-$hp-0.4}]
    set X [expr {$bx2 + 2.6}]
}

# ---- gaps: metal4 tracks, bottom up. The lower ones (lo) take the drops that come up from the
# row below, the upper ones (hi) those that come down from the row above, so that no two drops
# of a gap cross. "a|b" shares a slot (a left of the axis, b right of it).
set MARGIN 1.6
proc gap {g lo hi} {
    global Y TY MARGIN GAPS
    set y [expr {$Y + $MARGIN}]
    foreach part {lo hi} slots [list $lo $hi] {
        foreach slot $slots {
            # tank tracks 2 um wide and 2 um from their neighbours; the others 0.5 um, 0.6 apart
            set tank [regexp {^t[pn]} $slot]
            set hh [expr {$tank ? 1.0 : 0.25}]
            foreach net [split $slot |] { set TY($g,$net,$part) [list [expr {$y + $hh}] $hh] }
            set y [expr {$y + 2*$hh + ($tank ? 2.0 : 0.6)}]
        }
    }
    lappend GAPS $g
    set Y [expr {$y - 0.6 + $MARGIN}]
}

# ---- a row: devices left to right. A first pass in a scratch cell measures the row; the second
# pass, in osc_core, starts where the row comes out centred on the axis.
proc row {r body} {
    global ROW X Y drops tabs
    set ROW $r
    set nd [llength $drops]
    set nt [llength $tabs]
    load scratch_$r
    snap internal
    set X 0.0
    uplevel 1 $body
    select top cell
    lassign [box values] x1 y1 x2 y2
    set drops [lrange $drops 0 [expr {$nd-1}]]
    set tabs [lrange $tabs 0 [expr {$nt-1}]]
    load osc_core
    snap internal
    set X [expr {round(-($x1 + $x2)/2.0)/200.0}]
    uplevel 1 $body
    set Y [expr {$y2/200.0 - 0.55}]
}

# ---------------------------------------------------------------- the core
# finger k: 2^k units; unit NMOS pair nfet_01v8_lvt 2 x 7/0.15, unit PMOS pair pfet_01v8_lvt
# 4 x 5.25/0.35, NMOS switch 2 x 5/0.15, PMOS switch 4 x 9/0.35; the second inverter (fv) beside
# the NMOS switch it drives
gap 0 {} {vss vosc f0 f1 f2 f3 fb0 fb1 fb2 fb3 fv0 fv1 fv2 fv3}
row 1 {
    foreach k {0 1 2 3} {
        set m [expr {1 << $k}]
        mos sky130_fd_pr__nfet_01v8 xsn_$k 5 0.15 [expr {2*$m}] "sn$k u" "fv$k d" "vss d" "vss d"
        mos sky130_fd_pr__nfet_01v8 xin_$k 0.42 0.15 1 "fb$k d" "f$k d" "vss d" "vss d"
        mos sky130_fd_pr__nfet_01v8 xfn_$k 0.42 0.15 1 "fv$k d" "fb$k d" "vss d" "vss d"
        mos sky130_fd_pr__pfet_01v8 xfp_$k 0.84 0.15 1 "fv$k d" "fb$k d" "vosc d" "vosc d"
    }
}
gap 1 {sn0 sn1 sn2 sn3} {vss sn0 sn1 sn2 sn3}
# the NMOS pair, each bit common-centroid: half of A (drain tp), B (drain tn), half of A
row 2 {
    foreach k {0 1 2 3} {
        set m [expr {1 << $k}]
        mos sky130_fd_pr__nfet_01v8_lvt xmn1_${k}a 7 0.15 [expr {$m}] "tp u" "tn u" "sn$k d" "vss d"
        mos sky130_fd_pr__nfet_01v8_lvt xmn2_$k 7 0.15 [expr {2*$m}] "tn u" "tp u" "sn$k d" "vss d"
        mos sky130_fd_pr__nfet_01v8_lvt xmn1_${k}b 7 0.15 [expr {$m}] "tp u" "tn u" "sn$k d" "vss d"
    }
}
gap 2 {tp tn} {tn tp}
row 3 {
    foreach k {0 1 2 3} {
        set m [expr {1 << $k}]
        mos sky130_fd_pr__pfet_01v8_lvt xmp1_${k}a 5.25 0.35 [expr {2*$m}] "tp d" "tn d" "sp$k u" "vosc u"
        mos sky130_fd_pr__pfet_01v8_lvt xmp2_$k 5.25 0.35 [expr {4*$m}] "tn d" "tp d" "sp$k u" "vosc u"
        mos sky130_fd_pr__pfet_01v8_lvt xmp1_${k}b 5.25 0.35 [expr {2*$m}] "tp d" "tn d" "sp$k u" "vosc u"
    }
}
gap 3 {vosc sp0 sp1 sp2 sp3} {sp0 sp1 sp2 sp3}
row 4 {
    foreach k {0 1 2 3} {
        set m [expr {1 << $k}]
        mos sky130_fd_pr__pfet_01v8_lvt xsp_$k 9 0.35 [expr {4*$m}] "sp$k d" "fb$k u" "vosc u" "vosc u"
        mos sky130_fd_pr__pfet_01v8 xip_$k 0.84 0.15 1 "fb$k u" "f$k u" "vosc u" "vosc u"
    }
}
gap 4 {vosc fb0 fb1 fb2 fb3 f0 f1 f2 f3} {vosc vss b0 b1 b2 b3 bg0 bg1 bg2 bg3 bv0 bv1 bv2 bv3}
# band switches (4 x 5/0.15 a unit) and the varactor bias: the diode (4 x 10/0.15) and the
# follower (10 x 10/0.15)
row 5 {
    mos sky130_fd_pr__pfet_01v8 xpb 10 0.15 4 "vd u" "vd u" "vosc d" "vosc d"
    foreach k {3 2 1 0} {
        mos sky130_fd_pr__nfet_01v8 xsb$k 5 0.15 [expr {4 << $k}] "x$k u" "bg$k d" "y$k u" "vss d"
        mos sky130_fd_pr__nfet_01v8 xgn_$k 0.42 0.15 1 "bg$k d" "b$k d" "vss d" "vss d"
        mos sky130_fd_pr__pfet_01v8 xgp_$k 0.84 0.15 1 "bg$k d" "b$k d" "vosc d" "vosc d"
        mos sky130_fd_pr__nfet_01v8 xbn_$k 0.42 0.15 1 "bv$k d" "bg$k d" "vss d" "vss d"
        mos sky130_fd_pr__pfet_01v8 xbp_$k 0.84 0.15 1 "bv$k d" "bg$k d" "vosc d" "vosc d"
    }
    mos sky130_fd_pr__nfet_01v8 xnf 10 0.15 10 "vosc d" "vd u" "va u" "vss d"
}
gap 5 {x0 x1 x2 x3 y0 y1 y2 y3 vd va} {x0 x1 x2 x3 y0 y1 y2 y3 vd va vosc vss}
# resistors, tp side left, tn side right; the tank's DC-path resistors next to the axis, where the
# tank straps come down
row 6 {
    res xrgap 1.41 4.1 "gap u" "va d" "vss d"
    res xrgbp 1.41 4.9 "gbp u" "vd d" "vss d"
    foreach k {3 2 1 0} { res xrb${k}p 0.35 50 "bv$k u" "x$k d" "vss d" }
    res xrtp 0.35 50 "tp u" "vosc d" "vss d"
    res xrd 0.35 5 "vss u" "vd d" "vss d"
    res xra 2.85 1.0 "vss u" "va d" "vss d"
    res xrtn 0.35 50 "tn u" "vss d" "vss d"
    foreach k {0 1 2 3} { res xrb${k}n 0.35 50 "bv$k u" "y$k d" "vss d" }
    res xrgbn 1.41 4.9 "gbn u" "vd d" "vss d"
    res xrgan 1.41 4.1 "gan u" "va d" "vss d"
}
gap 6 {bv0 bv1 bv2 bv3 tp|tn vss gap gan gbp gbn} {vtune gap gan gbp gbn vosc}
# varactors: pfet_01v8 65 x 8/0.15 (part A) and 55 x 8/0.15 (part B) a side
row 7 {
    mos sky130_fd_pr__pfet_01v8 xvap 8 0.15 65 "vtune d" "gap d" "vtune d" "vosc d"
    mos sky130_fd_pr__pfet_01v8 xvbp 8 0.15 55 "vtune d" "gbp d" "vtune d" "vosc d"
    mos sky130_fd_pr__pfet_01v8 xvbn 8 0.15 55 "vtune d" "gbn d" "vtune d" "vosc d"
    mos sky130_fd_pr__pfet_01v8 xvan 8 0.15 65 "vtune d" "gan d" "vtune d" "vosc d"
}
gap 7 {} {x3 y3}
row 8 {
    mim xcb3p 5.7 8 tp x3
    mim xcb3n 5.7 8 tn y3
}
gap 8 {tp|tn} {x0 x1 x2 y0 y1 y2}
row 9 {
    mim xcb2p 5.7 4 tp x2
    mim xcb1p 5.7 2 tp x1
    mim xcb0p 5.7 1 tp x0
    mim xcb0n 5.7 1 tn y0
    mim xcb1n 5.7 2 tn y1
    mim xcb2n 5.7 4 tn y2
}
gap 9 {tp|tn} {gap gan gbp gbn}
row 10 {
    mim xccap 24.4 2 tp gap
    mim xccbp 27.2 1 tp gbp
    mim xccbn 27.2 1 tn gbn
    mim xccan 24.4 2 tn gan
}
gap 10 {tp|tn} {}

# ---------------------------------------------------------------- wiring
# the extent of each track: the x of everything that lands on it
proc reach {key x} {
    global XS
    if {![info exists XS($key)]} { set XS($key) [list $x $x] }
    lassign $XS($key) a b
    set XS($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
proc ty {key} {
    global TY
    if {![info exists TY($key)]} { error "no track $key" }
    lindex $TY($key) 0
}
# metal3 drops and their via3; the right end of each gap's drops
foreach e $drops {
    lassign $e net g x y part
    set t [ty $g,$net,$part]
    R m3 [expr {$x-0.19}] $y [expr {$x+0.19}] $t
    via3 $x $t
    reach $g,$net,$part $x
    if {![info exists GX($g)] || $x > $GX($g)} { set GX($g) $x }
}
# metal4 tabs of the top plates
foreach e $tabs {
    lassign $e net g x1 y x2 part
    R m4 $x1 $y $x2 [ty $g,$net,$part]
    reach $g,$net,$part $x1
    reach $g,$net,$part $x2
}
foreach key [array names TY] {
    if {![info exists XS($key)]} { error "track $key has nothing on it" }
}
# metal5 straps of the tank: tp left of the axis, tn right of it, 6 um wide, via4 on every track
set STRAP {tp {-9.0 -3.0} tn {3.0 9.0}}
foreach net {tp tn} {
    lassign [dict get $STRAP $net] sx1 sx2
    set ys {}
    foreach key [array names TY *,$net,*] {
        set t [ty $key]
        lappend ys $t
        reach $key $sx1
        reach $key $sx2
        foreach x [list [expr {$sx1+0.9}] [expr {($sx1+$sx2)/2.0}] [expr {$sx2-0.9}]] { via4 $x $t }
    }
    R m5 $sx1 [expr {[tcl::mathfunc::min {*}$ys] - 1.0}] $sx2 [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
}
# metal3 risers outside the rows for nets on more than one gap
# tp-side nets climb on the left, tn-side ones on the right, so that no track crosses the axis
# for them
set RISERS {left {gap gbp x3 x2 x1 x0 f0 f1 f2 f3 fb0 fb1 fb2 fb3} right {gan gbn y3 y2 y1 y0 bv0 bv1 bv2 bv3 vss vosc}}
# a net with a lower and an upper track in one gap and no riser: a metal3 link right of the gap's drops
set i 0
foreach g $GAPS {
    foreach key [array names TY $g,*,lo] {
        lassign [split $key ,] g net
        if {$net in {tp tn} || $net in [concat {*}[dict values $RISERS]]} continue
        if {![info exists TY($g,$net,hi)]} continue
        set x [expr {$GX($g) + 1.5 + $i*1.0}]
        set t1 [ty $g,$net,lo]; set t2 [ty $g,$net,hi]
        R m3 [expr {$x-0.19}] $t1 [expr {$x+0.19}] $t2
        via3 $x $t1; via3 $x $t2
        reach $g,$net,lo $x; reach $g,$net,hi $x
        incr i
    }
}
select top cell
set b [box values]
set XL [expr {[lindex $b 0]/200.0 - 2.0}]
set XR [expr {[lindex $b 2]/200.0 + 2.0}]
foreach side {left right} {
    set i 0
    foreach net [dict get $RISERS $side] {
        set x [expr {$side eq "left" ? $XL - $i*1.4 : $XR + $i*1.4}]
        set ys {}
        foreach key [array names TY *,$net,*] {
            set t [ty $key]
            lappend ys $t
            reach $key $x
            via3 $x $t
        }
        R m3 [expr {$x-0.3}] [tcl::mathfunc::min {*}$ys] [expr {$x+0.3}] [tcl::mathfunc::max {*}$ys]
        incr i
    }
}
# the tracks
foreach key [array names TY] {
    lassign $TY($key) t hh
    lassign $XS($key) a b
    R m4 [expr {$a-0.8}] [expr {$t-$hh}] [expr {$b+0.8}] [expr {$t+$hh}]
}
# ports, labelled on their tracks in the schematic's order
set i 1
foreach {net key} {tp 2,tp,lo tn 2,tn,lo vosc 3,vosc,lo vss 0,vss,hi vtune 6,vtune,hi
                   b0 4,b0,hi b1 4,b1,hi b2 4,b2,hi b3 4,b3,hi f0 0,f0,hi f1 0,f1,hi f2 0,f2,hi f3 0,f3,hi} {
    set t [ty $key]
    set x [expr {[lindex $XS($key) 0] + 0.2}]
    box values [u $x] [u [expr {$t-0.2}]] [u [expr {$x+0.4}]] [u [expr {$t+0.2}]]
    label $net c metal4
    port make $i
    incr i
}
select top cell
puts "osc_core: [box size]"
gds write osc_core.gds
save osc_core
quit -noprompt
