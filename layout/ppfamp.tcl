# ---------------------------------------------------------------------------
# ppfamp: trimmed PPF residue amplifier, drawn in Magic
# ---------------------------------------------------------------------------
# The layout of cells/ppfamp.spice from the kit's device generators.
# make layout runs it in build/layout: magic -dnull -noconsole -rcfile
# <kit magicrc> layout/ppfamp.tcl; it writes ppfamp.mag and ppfamp.gds there,
# and layout/gds_fix.py then adds the rhigh layers that Magic leaves out.
#
# Floorplan (y up):  compensation caps, on the ta and tb verticals
#                    P row (loads)
#                    N row (pair)
#                    rsil divider   | rhigh trim row
#                                   | trim gates, inverters, tap currents

# --- sizes (cells/ppfamp.spice) --------------------------------------------
# a re-size is an edit here and a rerun
set W_IN   80.0            ;# XM1 XM2 input pair, total w (um)
set NF_IN  20              ;#   fingers
set L_IN   0.4
set W_NT   40.4            ;# XMN1 XMN2 neutralisation replicas
set NF_NT  8
set L_NT   0.4
set W_LD   160.0           ;# XMP1 XMP2 PMOS loads
set NF_LD  32
set L_LD   0.4
set W_RS   0.5             ;# rsil divider width
set L_RA   679.0           ;# XRAP XRAN
set L_R2   138.7           ;# XR2
set W_RT   0.5             ;# rhigh trim unit
set L_RT   49.8
set N_RT   {1 2 4 8}       ;# units of the trim branches t0..t3
set W_TG   {1 2 4 8}       ;# XST0..XST3, both devices of a gate
set L_TG   0.13
set W_IVP  0.5             ;# XI0P..XI3P
set W_IVN  0.3             ;# XI0N..XI3N
set L_IV   0.13
set W_TS   0.8             ;# XTA XTB tap sinks
set L_TS   2.0
set W_TC   1.4             ;# XTAC XTBC their cascodes
set L_TC   0.5
set W_US   2.6             ;# XUA XUB tap sources
set L_US   2.0
set C_SQ   8.6             ;# XCAP XCAN, side of the square

# --- drawing choices -------------------------------------------------------
set NFU    2               ;# fingers of a matched unit (pair, replicas, loads)
set GAP    0.34            ;# between matched units, on diffusion (Act.b 0.21)
set NWX    0.31            ;# n-well of the PMOS generator past its diffusion
set SEG    48.5            ;# R2 segment aimed at; RA's about as long
set P_RS   1.2             ;# rsil pitch: EXTBlock gaps 0.34 (EXTB.b 0.31)
set P_RT   1.4             ;# rhigh pitch: SalBlock gaps 0.5 (Sal.b 0.42)
set WF_TG  1.0             ;# finger width of the trim gates
set RT_ORDER {3 2 3 2 3 3 1 0 1 3 3 2 3 2 3}  ;# trim bit of each rhigh unit, symmetric
set TRK    0.7             ;# M3 track pitch in the channels (0.4 wide)
set GBUS   1.05            ;# gate bus past the pads: ta-tb 2.7 fF (3.8 at 0.06)

# --- derived counts --------------------------------------------------------
proc unitcount {nf what} {
    global NFU
    if {$nf % (2*$NFU) != 0} {
        error "$what: $nf fingers are not an even number of $NFU-finger units"
    }
    return [expr {$nf / $NFU}]
}
# finger width, on the 5 nm grid (the generator would round it silently)
proc fingerw {w nf what} {
    set wf [expr {$w/$nf}]
    if {abs($wf*200.0 - round($wf*200.0)) > 1e-6} {
        error "$what: $w um in $nf fingers is off the 5 nm grid"
    }
    return $wf
}
set U_IN [unitcount $NF_IN "input pair"]
set U_NT [unitcount $NF_NT "replicas"]
set U_LD [unitcount $NF_LD "loads"]
set N2   [expr {2*max(1, round($L_R2/(2.0*$SEG)))}]          ;# R2 segments (even)
set NA   [expr {2*max(1, round($L_RA*$N2/(2.0*$L_R2)))}]     ;# RA segments (even)
set LA   [expr {$L_RA/$NA}]
set L2   [expr {$L_R2/$N2}]
foreach b {0 1 2 3} {
    if {[llength [lsearch -all $RT_ORDER $b]] != [lindex $N_RT $b]} {
        error "RT_ORDER does not hold [lindex $N_RT $b] units of bit $b"
    }
}

# --- utilities (um, snapped to the 5 nm grid) ------------------------------
proc g {v} { expr {round($v*200.0)/200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
# wires: horizontal from x1 to x2 on y, vertical from y1 to y2 on x; ends
# overrun by half the width so that they cover the vias they join
proc hw {layer x1 x2 y {w 0.4}} {
    set h [expr {$w/2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc vw {layer x y1 y2 {w 0.4}} {
    set h [expr {$w/2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}
# via n joins metal n and n+1: 0.2 um cut, 0.4 um pads on both metals
proc via {n x y} {
    set lo [lindex {- m1 m2 m3 m4} $n]
    set hi [lindex {- m2 m3 m4 m5} $n]
    rect $lo [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect $hi [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# cut alone, on a 0.2 um stripe that runs past it (M2 stripes of the devices)
proc cut {n x y} {
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}
# substrate (psd) or well (nsd) tie: diffusion strip with a contact row and M1
proc tie {kind x1 x2 y} {
    set c [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$y-0.18}] $x2 [expr {$y+0.18}]
    rect $c [expr {$x1+0.1}] [expr {$y-0.08}] [expr {$x2-0.1}] [expr {$y+0.08}]
    rect m1 [expr {$x1+0.05}] [expr {$y-0.13}] [expr {$x2-0.05}] [expr {$y+0.13}]
}
proc vtie {kind x y1 y2} {
    set c [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind [expr {$x-0.18}] $y1 [expr {$x+0.18}] $y2
    rect $c [expr {$x-0.08}] [expr {$y1+0.1}] [expr {$x+0.08}] [expr {$y2-0.1}]
    rect m1 [expr {$x-0.13}] [expr {$y1+0.05}] [expr {$x+0.13}] [expr {$y2-0.05}]
}
# a port: label NAME on a 0.4 um square of LAYER at (x, y)
proc pin {name layer x y} {
    rect $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    label $name c $layer
    select area label
    port make
    select clear
}
# centre of a child's terminal label
proc lab {inst name} {
    box -999um -999um -999um -999um
    goto $inst/$name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -999} { error "no label $name in $inst" }
    list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]
}
proc shift {inst dx dy} {
    select cell $inst
    set dx [g $dx]; set dy [g $dy]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}
proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# MOS of the kit's generator: contact 0 at x0, diffusion centred on yc, w per
# finger. D(name,*): x0, p (contact pitch), yc, yg (gate pads), w, l, nf, xl, xr
proc mos {dev name x0 yc w l nf args} {
    global D
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$dev $name w $w l $l nf $nf m 1 guard 0 {*}$args
    set d0 [expr {$nf == 1 ? "D" : "D0"}]
    set s1 [expr {$nf == 1 ? "S" : "S1"}]
    set g0 [expr {$nf == 1 || [dict exists $args conn_gates] && [dict get $args conn_gates] ? "G" : "G0"}]
    lassign [lab $name $d0] xa ya
    shift $name [expr {$x0-$xa}] [expr {$yc-$ya}]
    lassign [lab $name $d0] xa ya
    lassign [lab $name $s1] xb yb
    lassign [lab $name $g0] xg yg
    lassign [bbox $name] bl bb br bt
    array set D [list $name,x0 $xa $name,p [expr {$xb-$xa}] $name,yc $ya $name,yg $yg \
        $name,w $w $name,l $l $name,nf $nf $name,xl $bl $name,xr $br $name,yb $bb $name,yt $bt]
}
# left margin of a device: contact 0 lies this far right of its left edge
proc mos_margin {dev w l nf args} {
    global D
    mos $dev probe_margin 0 0 $w $l $nf {*}$args
    set m [expr {$D(probe_margin,x0) - $D(probe_margin,xl)}]
    set r [expr {$D(probe_margin,xr) - $D(probe_margin,xl)}]
    select cell probe_margin
    delete
    select clear
    return [list $m $r]
}
# devices narrower than 0.58 um take no S/D vias from the generator (they
# would crowd the gate pad): Metal1 out of the diffusion, then Via1
proc novia {w} { expr {$w < 0.58 ? {viasrc 0 viadrn 0} : {}} }

proc cx {name k} { global D; expr {$D($name,x0) + $k*$D($name,p)} }
proc gx {name k} { global D; expr {$D($name,x0) + ($k+0.5)*$D($name,p)} }

# resistor of the kit's generator, centred on x, the contact of end e (t or
# b) at y. R(name,*): x, yt (top contact), yb (bottom contact)
proc res {dev name x y w l {e b}} {
    global R
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$dev $name w $w l $l m 1 nx 1 guard 0 vias 0 bar 0
    lassign [lab $name [expr {$e eq "t" ? "R1" : "R2"}]] xa ya
    shift $name [expr {$x-$xa}] [expr {$y-$ya}]
    lassign [lab $name R1] xt yt
    lassign [lab $name R2] xa ya
    array set R [list $name,x $xa $name,yt $yt $name,yb $ya]
    # Metal1 pads over the end contacts (M1.d)
    foreach y [list $yt $ya] {
        rect m1 [expr {$xa-0.23}] [expr {$y-0.2}] [expr {$xa+0.23}] [expr {$y+0.2}]
    }
}

# round-robin of tags: {A 2 B 2 C 1} -> A B C A B
proc interleave {counts} {
    set out {}
    set most 0
    foreach {t n} $counts { set most [expr {max($most,$n)}] }
    for {set r 0} {$r < $most} {incr r} {
        foreach {t n} $counts { if {$r < $n} { lappend out $t } }
    }
    return $out
}
# palindrome: the left half as given, the right half its mirror image
proc centroid {half} { concat $half [lreverse $half] }

# --- matched MOS row -------------------------------------------------------
# units of NFU fingers side by side, GAP apart on diffusion (PMOS wells
# overlap), a dummy at each end. spec(tag) = {w l topc botc}; returns the
# unit names in order
proc mrow {dev pfx x yc order specname {ic -1} {gapc 0}} {
    global D GAP NFU NWX
    set ov [expr {$dev eq "sg13_lv_pmos" ? 2*$NWX : 0.0}]
    upvar $specname spec
    set names {}
    set i 0
    foreach t $order {
        if {$i == $ic} { set x [expr {$x + $gapc}] }
        lassign $spec($t) w l topc botc
        set vg [expr {$t eq "X" ? 0 : 100}]
        set mm [mos_margin $dev $w $l $NFU topc $topc botc $botc viagate $vg]
        set n ${pfx}$i
        mos $dev $n [expr {$x + [lindex $mm 0]}] $yc $w $l $NFU topc $topc botc $botc viagate $vg
        set D($n,tag) $t
        lappend names $n
        set x [expr {$D($n,xr) - $ov + $GAP}]
        incr i
    }
    return $names
}
# S/D contacts of a row to three M3 lines: odd contacts (drains) and even
# contacts (sources) per tag: net(tag) = {odd even}; line(net) = y. Right
# of xflip the outp and outn lines change places (a crossover)
proc mrow_sd {names netname linename {xflip 1e9}} {
    global D
    upvar $netname net $linename line
    foreach n $names {
        lassign $net($D($n,tag)) odd even
        for {set k 0} {$k <= $D($n,nf)} {incr k} {
            set nt [expr {$k % 2 ? $odd : $even}]
            if {[cx $n $k] > $xflip && $nt in {outp outn}} {
                set nt [expr {$nt eq "outp" ? "outn" : "outp"}]
            }
            cut 2 [cx $n $k] $line($nt)
        }
    }
}
# gate bus of a row on M1 and M2, over (side t) or under (side b) the units
# whose pads are on that side; returns {x1 x2 y} of the bus centre line
proc mrow_bus {names tags side} {
    global D GBUS
    set s [expr {$side eq "t" ? 1 : -1}]
    set ys {}
    set xs {}
    foreach n $names {
        if {[lsearch $tags $D($n,tag)] < 0} continue
        lappend ys $D($n,yg)
        for {set k 0} {$k < $D($n,nf)} {incr k} { lappend xs [list $n $k] }
    }
    set yo [expr {$s > 0 ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
    set yin [expr {$yo + $s*$GBUS}]
    set yout [expr {$yin + $s*0.4}]
    set x1 1e9; set x2 -1e9
    foreach nk $xs {
        lassign $nk n k
        set xg [gx $n $k]
        set h1 [expr {$D($n,l)/2.0 + 0.015}]
        set yp $D($n,yg)
        rect m1 [expr {$xg-$h1}] [expr {$yp-$s*0.105}] [expr {$xg+$h1}] [expr {$yin+$s*0.05}]
        rect m2 [expr {$xg-0.13}] [expr {$yp-$s*0.145}] [expr {$xg+0.13}] [expr {$yin+$s*0.05}]
        set x1 [expr {min($x1, $xg-$h1)}]
        set x2 [expr {max($x2, $xg+$h1)}]
    }
    rect m1 $x1 $yin $x2 $yout
    rect m2 $x1 $yin $x2 $yout
    return [list $x1 $x2 [expr {($yin+$yout)/2.0}]]
}
# dummy: gate pads joined to all its S/D contacts on M1 (one net)
proc mrow_dummy {n} {
    global D
    set x1 [expr {[cx $n 0] - 0.13}]
    set x2 [expr {[cx $n $D($n,nf)] + 0.13}]
    set yc $D($n,yc)
    set w $D($n,w)
    rect m1 $x1 [expr {$yc + $w/2.0 - 0.3}] $x2 [expr {$D($n,yg) + 0.105}]
}

# --- start -----------------------------------------------------------------
units microns
snap internal
cellname rename (UNNAMED) ppfamp

# --- rsil divider ----------------------------------------------------------
# RA (P: outp-ta, N: outn-tb) in NA segments each, R2 (M: ta-tb) in N2,
# interleaved P N ... | M ... | ... N P, a dummy at each end
set seq {X}
for {set i 1} {$i <= $NA/2} {incr i} { lappend seq P$i N$i }
for {set i 1} {$i <= $N2} {incr i} { lappend seq M$i }
for {set i [expr {$NA/2+1}]} {$i <= $NA} {incr i} { lappend seq N$i P$i }
lappend seq X
set xr0 0.0
set j 0
foreach s $seq {
    set x [expr {$xr0 + $j*$P_RS}]
    set len [expr {[string index $s 0] eq "M" ? $L2 : $LA}]
    set nm [expr {$s eq "X" ? "RD$j" : "R$s"}]
    res rsil $nm $x 0.0 $W_RS $len
    set RX($s) $x
    if {$s eq "X"} { lappend RDUM $nm }
    incr j
}
set xrl [expr {$xr0 - 0.25}]
set xrr [expr {$xr0 + ($j-1)*$P_RS + 0.25}]
set ytop [tcl::mathfunc::max $R(RP1,yt) $R(RM1,yt)]
set ybot $R(RP1,yb)
set yT1 [expr {$ytop + 0.8}]     ;# top jumpers, inner row
set yT2 [expr {$ytop + 1.6}]     ;# top jumpers, outer row
set yB1 [expr {$ybot - 0.8}]
set yB2 [expr {$ybot - 1.6}]
set yTB [expr {$ytop + 2.6}]     ;# tb bus above the divider (M4)
set yTA [expr {$ytop + 4.2}]     ;# ta bus, 1.6 um above it (M4)

# one end of a segment: its pad and its riser layer
#   chain P: top M2 (inner), bottom M3 (outer); chain N: top M3, bottom M2
proc rend {s end} {
    global R
    set n R$s
    expr {$end eq "t" ? $R($n,yt) : $R($n,yb)}
}
proc rlayer {c end} {
    if {$c eq "P"} { return [expr {$end eq "t" ? 2 : 3}] }
    return [expr {$end eq "t" ? 3 : 2}]
}
# jumper between two segments of chain c at end e (t or b)
proc rjump {c i1 i2 e} {
    global RX yT1 yT2 yB1 yB2
    set m [rlayer $c $e]
    set yrow [expr {$e eq "t" ? ($m == 2 ? $yT1 : $yT2) : ($m == 2 ? $yB1 : $yB2)}]
    foreach i [list $i1 $i2] {
        set x $RX($c$i)
        set yp [rend $c$i $e]
        stack 1 $m $x $yp
        vw m$m $x $yp $yrow 0.3
    }
    hw m$m $RX($c$i1) $RX($c$i2) $yrow 0.3
}
# chain c, n segments: entry of segment i at the top when i is odd
proc rchain {c n} {
    for {set i 1} {$i < $n} {incr i} {
        rjump $c $i [expr {$i+1}] [expr {$i % 2 ? "b" : "t"}]
    }
}
rchain P $NA
rchain N $NA
# R2: neighbours, joined on Metal1 at the pads
for {set i 1} {$i < $N2} {incr i} {
    set e [expr {$i % 2 ? "b" : "t"}]
    set y [rend M$i $e]
    hw m1 $RX(M$i) $RX(M[expr {$i+1}]) $y 0.4
}
# chain ends: outp at P1 top, outn at N1 top (risers to M4 at yOUT and
# yOUT + 1), ta at P<NA> top and M1 top, tb at N<NA> top and M<N2> top
set yOUT [expr {$yTA + 1.0}]
stack 1 2 $RX(P1) [rend P1 t]
vw m2 $RX(P1) [rend P1 t] $yOUT 0.3
stack 2 4 $RX(P1) $yOUT
stack 1 3 $RX(N1) [rend N1 t]
vw m3 $RX(N1) [rend N1 t] [expr {$yOUT + 1.0}] 0.3
stack 3 4 $RX(N1) [expr {$yOUT + 1.0}]
set e2 [expr {$N2 % 2 ? "b" : "t"}]
if {$e2 ne "t"} { error "R2 must end at the top: N2 even" }
# ta
stack 1 2 $RX(P$NA) [rend P$NA t]
vw m2 $RX(P$NA) [rend P$NA t] $yTA 0.3
stack 2 4 $RX(P$NA) $yTA
vw m1 $RX(M1) [rend M1 t] $yTA 0.3
stack 1 4 $RX(M1) $yTA
# tb
stack 1 3 $RX(N$NA) [rend N$NA t]
vw m3 $RX(N$NA) [rend N$NA t] $yTB 0.3
stack 3 4 $RX(N$NA) $yTB
vw m1 $RX(M$N2) [rend M$N2 t] $yTB 0.3
stack 1 4 $RX(M$N2) $yTB

# --- rhigh trim row --------------------------------------------------------
# top-aligned with the divider; ta bus over the tops (M2), bit buses
# s0..s3 under the bottoms (M2), units reach them on Metal1
set xt0 [expr {$xrr + 0.25 + 2.75}]
set tseq [concat X $RT_ORDER X]
set j 0
foreach b $tseq {
    set x [expr {$xt0 + $j*$P_RT}]
    set nm [expr {$b eq "X" ? "TD$j" : "T$j"}]
    res rhigh $nm $x $ytop $W_RT $L_RT t
    set TBIT($j) $b
    set TXj($j) $x
    incr j
}
set NT $j
set xtl [expr {$xt0 - 0.25}]
set xtr [expr {$xt0 + ($NT-1)*$P_RT + 0.25}]
set ytb $R(T1,yb)
# Via1 on the tops for the ta bus (drawn with the ta wiring)
for {set j 1} {$j < $NT-1} {incr j} {
    via 1 $TXj($j) $ytop
}
# bit buses
for {set b 0} {$b < 4} {incr b} {
    set yS($b) [expr {$ytb - 0.9 - $b*$TRK}]
    set xs1 1e9; set xs2 -1e9
    for {set j 1} {$j < $NT-1} {incr j} {
        if {$TBIT($j) != $b} continue
        vw m1 $TXj($j) $ytb $yS($b) 0.3
        via 1 $TXj($j) $yS($b)
        set xs1 [expr {min($xs1, $TXj($j))}]
        set xs2 [expr {max($xs2, $TXj($j))}]
    }
    set XS1($b) $xs1
    set XS2($b) $xs2
}

# --- substrate ties --------------------------------------------------------
# of the two resistor rows (vertical), dummies on them
set xs_l [expr {$xr0 - 1.5}]
set xs_m [expr {($xrr + $xtl)/2.0}]
set xs_r [expr {$xtr + 1.5 - 0.25}]
set yrail [expr {$yS(3) - 1.5}]             ;# vss rail under the rhigh row (M3)
set yd [expr {min($yrail, $ybot) - 0.3}]
foreach {xs y1} [list $xs_l $yd $xs_m $yd $xs_r [expr {$yrail - 0.3}]] {
    vtie psd $xs $y1 [expr {$ytop + 0.3}]
    stack 1 3 $xs $yrail
}
foreach n $RDUM {
    foreach y [list $R($n,yt) $R($n,yb)] {
        set xs [expr {$R($n,x) < ($xrl + $xrr)/2.0 ? $xs_l : $xs_m}]
        hw m1 $R($n,x) $xs $y 0.4
    }
}
foreach j [list 0 [expr {$NT-1}]] {
    foreach y [list $R(TD$j,yt) $R(TD$j,yb)] {
        set xs [expr {$j == 0 ? $xs_m : $xs_r}]
        hw m1 $TXj($j) $xs $y 0.4
    }
}

# --- N row -----------------------------------------------------------------
# input pair A (XM1) B (XM2), replicas C (XMN1) D (XMN2), centroid; gates
# inp over (A C), inn under (B D); lines outp, vss, outn (M3)
set wfi [fingerw $W_IN $NF_IN "input pair"]
set wfn [fingerw $W_NT $NF_NT "replicas"]
set nspec(A) [list $wfi $L_IN 1 0]
set nspec(B) [list $wfi $L_IN 0 1]
set nspec(C) [list $wfn $L_NT 1 0]
set nspec(D) [list $wfn $L_NT 0 1]
set nspec(X) [list $wfi $L_IN 1 0]
set nhalf [interleave [list A [expr {$U_IN/2}] B [expr {$U_IN/2}] C [expr {$U_NT/2}] D [expr {$U_NT/2}]]]
set norder [concat X [centroid $nhalf] X]
set ycN [expr {$yOUT + 6.0}]
# the output lines cross over in a wider gap at the centre, so that each
# input bus runs beside outp for one half of the row and outn for the other
# (the pair's and the replicas' gate-drain wiring stays balanced)
set icN [expr {[llength $norder]/2}]
set NN [mrow sg13_lv_nmos N 6.0 $ycN $norder nspec $icN 1.0]
set xcN [expr {($D([lindex $NN [expr {$icN-1}]],xr) + $D([lindex $NN $icN],xl))/2.0}]
set dN [expr {min(0.9, min($wfi, $wfn)/2.0 - 0.45)}]
if {$dN < 0.65} { error "N row: fingers under 2.2 um leave no room for three M3 lines" }
set nline(outp) [expr {$ycN + $dN}]
set nline(vss)  $ycN
set nline(outn) [expr {$ycN - $dN}]
set nnet(A) {outn vss}
set nnet(B) {outp vss}
set nnet(C) {outp outp}
set nnet(D) {outn outn}
set nnet(X) {vss vss}
mrow_sd $NN nnet nline $xcN
lassign [mrow_bus $NN {A C} t] nb1 nb2 ynbt
lassign [mrow_bus $NN {B D} b] nc1 nc2 ynbb
mrow_dummy [lindex $NN 0]
mrow_dummy [lindex $NN end]
set xNl $D([lindex $NN 0],xl)
set xNr $D([lindex $NN end],xr)
# ties above and below, joined at both ends to the vss line
set ytN1 [expr {$ynbt + 0.75}]
set ytN2 [expr {$ynbb - 0.75}]
tie psd [expr {$xNl - 1.5}] [expr {$xNr + 1.5}] $ytN1
tie psd [expr {$xNl - 1.5}] [expr {$xNr + 1.5}] $ytN2
foreach xe [list [expr {$xNl - 1.1}] [expr {$xNr + 1.1}]] {
    via 1 $xe $ytN1
    via 1 $xe $ytN2
    vw m2 $xe $ytN1 $ytN2 0.4
    via 2 $xe $nline(vss)
}

# --- P row -----------------------------------------------------------------
# loads A (XMP1, gate tb, over) B (XMP2, gate ta, under); lines outp, vdd,
# outn (M3); n-well with ties above and below
set wfl [fingerw $W_LD $NF_LD "loads"]
set pspec(A) [list $wfl $L_LD 1 0]
set pspec(B) [list $wfl $L_LD 0 1]
set pspec(X) [list $wfl $L_LD 1 0]
set phalf [interleave [list A [expr {$U_LD/2}] B [expr {$U_LD/2}]]]
set porder [concat X [centroid $phalf] X]
set ycP [expr {$ytN1 + 2.0 + $wfl/2.0 + 1.5}]
set PP [mrow sg13_lv_pmos P 5.0 $ycP $porder pspec]
set dP [expr {min(0.9, $wfl/2.0 - 0.45)}]
if {$dP < 0.65} { error "P row: fingers under 2.2 um leave no room for three M3 lines" }
set pline(outp) [expr {$ycP + $dP}]
set pline(vdd)  $ycP
set pline(outn) [expr {$ycP - $dP}]
set pnet(A) {outp vdd}
set pnet(B) {outn vdd}
set pnet(X) {vdd vdd}
mrow_sd $PP pnet pline
lassign [mrow_bus $PP {A} t] pb1 pb2 ypbt
lassign [mrow_bus $PP {B} b] pc1 pc2 ypbb
mrow_dummy [lindex $PP 0]
mrow_dummy [lindex $PP end]
set xPl $D([lindex $PP 0],xl)
set xPr $D([lindex $PP end],xr)
set ytP1 [expr {$ypbt + 0.75}]
set ytP2 [expr {$ypbb - 0.75}]
tie nsd [expr {$xPl - 1.5}] [expr {$xPr + 1.5}] $ytP1
tie nsd [expr {$xPl - 1.5}] [expr {$xPr + 1.5}] $ytP2
rect nwell [expr {$xPl - 2.0}] [expr {$ytP2 - 0.6}] [expr {$xPr + 2.0}] [expr {$ytP1 + 0.6}]
foreach xe [list [expr {$xPl - 1.1}] [expr {$xPr + 1.1}]] {
    via 1 $xe $ytP1
    via 1 $xe $ytP2
    vw m2 $xe $ytP1 $ytP2 0.4
    via 2 $xe $pline(vdd)
}

# --- trim gates, inverters and tap currents --------------------------------
# under the rhigh row.
#   rows: NMOS at ycSN (gate pads under), PMOS at ycSP (gate pads over);
#   channels of M3 tracks: gates under the NMOS row, gates over the PMOS
#   row, S/D between the rows in three groups: the gates' s<b> and tb next
#   to each row (short stripes, little s-tb coupling), the rest between;
#   M4 joins the channels and the groups
set sd_nets {tb s3 s2 s1 s0  vss nta ntb t0b t1b t2b t3b ta vdd  s0p s1p s2p s3p tbp}
set gn_nets {t0b t1b t2b t3b t0 t1 t2 t3 vcn vcnc}
set gp_nets {t0 t1 t2 t3 vcn}
set ySt [expr {$yrail - 2.0}]                ;# top of the block
set i 0
foreach n [lreverse $gp_nets] { set ygp($n) [expr {$ySt - $i*$TRK}]; incr i }
set ytSP [expr {$ygp([lindex $gp_nets 0]) - 0.9}]     ;# n-well tie
set ycSP [expr {$ytSP - 1.0 - $W_US/2.0 - 0.6}]
set ysd0 [expr {$ycSP - $W_US/2.0 - 1.0}]
set i 0
foreach n [lreverse $sd_nets] { set ysd($n) [expr {$ysd0 - $i*$TRK}]; incr i }
set ycSN [expr {$ysd([lindex $sd_nets 0]) - 1.0 - $W_TS/2.0}]
set ytSN [expr {$ycSN - $W_TS/2.0 - 1.0}]             ;# substrate tie
set i 0
foreach n $gn_nets { set ygn($n) [expr {$ytSN - 0.9 - $i*$TRK}]; incr i }

# devices, left to right: per bit an inverter and its gate, then the taps
set x [expr {$xtl + 0.6}]
set SN {}
set SP {}
for {set b 0} {$b < 4} {incr b} {
    set nfg [expr {max(1, round([lindex $W_TG $b]/$WF_TG))}]
    set wfg [fingerw [lindex $W_TG $b] $nfg "trim gate $b"]
    lassign [mos_margin sg13_lv_nmos $W_IVN $L_IV 1 topc 0 botc 1] m0 r0
    mos sg13_lv_nmos XI${b}N [expr {$x+$m0}] $ycSN $W_IVN $L_IV 1 topc 0 botc 1 {*}[novia $W_IVN]
    mos sg13_lv_pmos XI${b}P [expr {$x+$m0}] $ycSP $W_IVP $L_IV 1 topc 1 botc 0 {*}[novia $W_IVP]
    set x [expr {max($D(XI${b}N,xr), $D(XI${b}P,xr)) + 1.2}]
    set cg [list conn_gates [expr {$nfg > 1}] {*}[novia $wfg]]
    lassign [mos_margin sg13_lv_nmos $wfg $L_TG $nfg topc 0 botc 1 {*}$cg] m0 r0
    mos sg13_lv_nmos XST${b}N [expr {$x+$m0}] $ycSN $wfg $L_TG $nfg topc 0 botc 1 {*}$cg
    mos sg13_lv_pmos XST${b}P [expr {$x+$m0}] $ycSP $wfg $L_TG $nfg topc 1 botc 0 {*}$cg
    set x [expr {max($D(XST${b}N,xr), $D(XST${b}P,xr)) + 1.2}]
    lappend SN XI${b}N XST${b}N
    lappend SP XI${b}P XST${b}P
}
lassign [mos_margin sg13_lv_nmos $W_TS $L_TS 1 topc 0 botc 1] m0 r0
mos sg13_lv_nmos XTA [expr {$x+$m0}] $ycSN $W_TS $L_TS 1 topc 0 botc 1
mos sg13_lv_pmos XUA [expr {$x+$m0}] $ycSP $W_US $L_US 1 topc 1 botc 0
set x [expr {max($D(XTA,xr), $D(XUA,xr)) + 0.8}]
lassign [mos_margin sg13_lv_nmos $W_TC $L_TC 1 topc 0 botc 1] m0 r0
mos sg13_lv_nmos XTAC [expr {$x+$m0}] $ycSN $W_TC $L_TC 1 topc 0 botc 1
set x [expr {$D(XTAC,xr) + 0.8}]
mos sg13_lv_nmos XTBC [expr {$x+$m0}] $ycSN $W_TC $L_TC 1 topc 0 botc 1
set x [expr {$D(XTBC,xr) + 0.8}]
lassign [mos_margin sg13_lv_nmos $W_TS $L_TS 1 topc 0 botc 1] m0 r0
mos sg13_lv_nmos XTB [expr {$x+$m0}] $ycSN $W_TS $L_TS 1 topc 0 botc 1
mos sg13_lv_pmos XUB [expr {$x+$m0}] $ycSP $W_US $L_US 1 topc 1 botc 0
set xSr [expr {max($D(XTB,xr), $D(XUB,xr)) + 0.6}]
set xSl $xtl
lappend SN XTA XTAC XTBC XTB
lappend SP XUA XUB

# S/D contacts c0 c1 ... of each device: their tracks (PMOS: the groups
# over the middle, s<b>p and tbp)
proc sdnets {n} {
    global D
    set nf $D($n,nf)
    switch -glob $n {
        XST*N { set b [string index $n 3]; set l {}
                for {set k 0} {$k <= $nf} {incr k} { lappend l [expr {$k % 2 ? "tb" : "s$b"}] }
                return $l }
        XST*P { set b [string index $n 3]; set l {}
                for {set k 0} {$k <= $nf} {incr k} { lappend l [expr {$k % 2 ? "tbp" : "s${b}p"}] }
                return $l }
        XI*N  { return [list t[string index $n 2]b vss] }
        XI*P  { return [list t[string index $n 2]b vdd] }
        XTA   { return {nta vss} }
        XTAC  { return {ta nta} }
        XTBC  { return {ntb tb} }
        XTB   { return {vss ntb} }
        XUA   { return {ta vdd} }
        XUB   { return {vdd tbp} }
    }
}
proc gnet {n} {
    switch -glob $n {
        XST*N { return t[string index $n 3]b }
        XST*P { return t[string index $n 3] }
        XI*   { return t[string index $n 2] }
        XTA - XTB - XUA - XUB { return vcn }
        XTAC - XTBC { return vcnc }
    }
}
# S/D stripes to their tracks
foreach n [concat $SN $SP] {
    set k 0
    foreach net [sdnets $n] {
        set xk [cx $n $k]
        set yk $ysd($net)
        if {$D($n,w) < 0.58} {
            set s [expr {$yk > $D($n,yc) ? 1 : -1}]
            set yv [expr {$D($n,yc) + $s*($D($n,w)/2.0 + 0.45)}]
            rect m1 [expr {$xk-0.13}] [expr {$D($n,yc) - $s*0.08}] [expr {$xk+0.13}] [expr {$yv + $s*0.15}]
            cut 1 $xk $yv
            vw m2 $xk [expr {$yv - $s*0.05}] $yk 0.2
        } else {
            vw m2 $xk $D($n,yc) $yk 0.2
        }
        rect m2 [expr {$xk-0.1}] [expr {$yk-0.2}] [expr {$xk+0.1}] [expr {$yk+0.2}]
        cut 2 $xk $yk
        lappend sdall($net) $xk
        incr k
    }
}
# gate pads to the gate channels
foreach n $SN {
    set net [gnet $n]
    for {set k 0} {$k < $D($n,nf)} {incr k} {
        set xk [gx $n $k]
        vw m2 $xk $D($n,yg) $ygn($net) 0.2
        rect m2 [expr {$xk-0.1}] [expr {$ygn($net)-0.2}] [expr {$xk+0.1}] [expr {$ygn($net)+0.2}]
        cut 2 $xk $ygn($net)
        lappend gnall($net) $xk
    }
}
foreach n $SP {
    set net [gnet $n]
    for {set k 0} {$k < $D($n,nf)} {incr k} {
        set xk [gx $n $k]
        vw m2 $xk $D($n,yg) $ygp($net) 0.2
        rect m2 [expr {$xk-0.1}] [expr {$ygp($net)-0.2}] [expr {$xk+0.1}] [expr {$ygp($net)+0.2}]
        cut 2 $xk $ygp($net)
        lappend gpall($net) $xk
    }
}
# ties: substrate under the NMOS row, n-well over the PMOS row
tie psd $xSl $xSr $ytSN
tie nsd $xSl $xSr $ytSP
rect nwell [expr {$xSl - 0.6}] [expr {$ycSP - $W_US/2.0 - 0.8}] [expr {$xSr + 0.6}] [expr {$ytSP + 0.6}]

# M4 joins, placed in each bit's column:
#   t<b>  bottom gate channel to top gate channel (right of the gate)
#   t<b>b middle group to the bottom gate channel (right of the inverter)
#   s<b>  bit bus of the rhigh row down to s<b>p and s<b> (over the gate)
proc join4 {x ys} {
    foreach y $ys { via 3 $x $y }
    vw m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
}
for {set b 0} {$b < 4} {incr b} {
    set xv [expr {$D(XST${b}N,xr) + 0.2}]
    join4 $xv [list $ygn(t$b) $ygp(t$b)]
    lappend gnall(t$b) $xv
    lappend gpall(t$b) $xv
    set xv [expr {$D(XI${b}N,xr) + 0.6}]
    join4 $xv [list $ysd(t${b}b) $ygn(t${b}b)]
    lappend sdall(t${b}b) $xv
    lappend gnall(t${b}b) $xv
    set xv $D(XST${b}N,x0)
    set xj(s$b) $xv
    join4 $xv [list $ysd(s$b) $ysd(s${b}p)]
    lappend sdall(s$b) $xv
    lappend sdall(s${b}p) $xv
}
set xv [expr {$D(XTAC,xr) + 0.4}]
join4 $xv [list $ygn(vcn) $ygp(vcn)]
lappend gnall(vcn) $xv
lappend gpall(vcn) $xv

# --- wiring between the blocks ---------------------------------------------
# global M4 verticals: tb down the gap between the resistor rows, ta down
# the right of the rhigh row (apart: the two taps couple little), vss and
# vdd at the right edge, past the rows' ends
set xTB [expr {$xrr + 0.9}]
set xTA [expr {$xs_r + 1.3}]
set xVSS [expr {max($xSr, $xtr + 2.0, $xNr + 1.1, $xPr + 1.1) + 2.0}]
set xVDD [expr {$xVSS + 1.2}]

# s<b>: bit bus (M2) of the rhigh row, down to the block's s<b>p track
for {set b 0} {$b < 4} {incr b} {
    set xv $xj(s$b)
    set XS1($b) [expr {min($XS1($b), $xv)}]
    set XS2($b) [expr {max($XS2($b), $xv)}]
    hw m2 $XS1($b) $XS2($b) $yS($b) 0.4
    stack 2 4 $xv $yS($b)
    vw m4 $xv $yS($b) $ysd(s${b}p) 0.4
}
# ta: divider bus, rhigh tops, tap devices, down the right side
hw m4 $RX(M1) $xTA $yTA 0.4
vw m4 $xTA $yTA $ysd(ta) 0.4
hw m2 $TXj(1) $xTA $ytop 0.4
stack 2 4 $xTA $ytop
via 3 $xTA $ysd(ta)
lappend sdall(ta) $xTA
# tb: divider bus, down the gap to both tb tracks of the block
hw m4 $RX(M$N2) $xTB $yTB 0.4
join4 $xTB [list $yTB $ysd(tbp) $ysd(tb)]
lappend sdall(tb) $xTB
lappend sdall(tbp) $xTB
# vss: rail under the resistor rows, N row line, block track and tie
hw m3 $xs_l $xVSS $yrail 0.4
hw m3 [expr {$xNl - 1.1}] $xVSS $nline(vss) 0.4
join4 $xVSS [list $ysd(vss) $yrail $nline(vss)]
lappend sdall(vss) $xVSS
via 1 $xSr $ytSN
vw m2 $xSr $ytSN $ysd(vss) 0.4
via 2 $xSr $ysd(vss)
lappend sdall(vss) $xSr
# vdd: P row line, block track and tie
hw m3 [expr {$xPl - 1.1}] $xVDD $pline(vdd) 0.4
join4 $xVDD [list $ysd(vdd) $pline(vdd)]
lappend sdall(vdd) $xVDD
hw m1 $xSr [expr {$xSr + 0.6}] $ytSP 0.26
via 1 [expr {$xSr + 0.6}] $ytSP
vw m2 [expr {$xSr + 0.6}] $ytSP $ysd(vdd) 0.4
via 2 [expr {$xSr + 0.6}] $ysd(vdd)
lappend sdall(vdd) [expr {$xSr + 0.6}]

# channel tracks, each over the x where its contacts and joins land
proc track {y xs} {
    hw m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.4
}
foreach net $sd_nets { track $ysd($net) $sdall($net) }
foreach net $gn_nets { track $ygn($net) $gnall($net) }
foreach net $gp_nets { track $ygp($net) $gpall($net) }

# outputs: divider ends (M4 at yOUT) up the left side to the N and P rows
# (outp at yOUT to the outer vertical, outn at yOUT + 1 to the inner one)
set xOP [expr {$xs_l - 2.6}]
set xON [expr {$xOP + 1.2}]
hw m4 $RX(P1) $xOP $yOUT 0.4
vw m4 $xOP $yOUT $pline(outp) 0.4
hw m4 $RX(N1) $xON [expr {$yOUT + 1.0}] 0.4
vw m4 $xON [expr {$yOUT + 1.0}] $pline(outn) 0.4
foreach {net xv} [list outp $xOP outn $xON] {
    hw m3 $xv [expr {$xPr + 0.5}] $pline($net) 0.4
    via 3 $xv $nline($net)
    via 3 $xv $pline($net)
}
# N row lines with the crossover at xcN: outp drops through the gap on M2,
# outn bridges over it on M4
hw m3 $xOP $xcN $nline(outp) 0.4
hw m3 $xcN [expr {$xNr + 0.5}] $nline(outn) 0.4
stack 2 3 $xcN $nline(outp)
stack 2 3 $xcN $nline(outn)
vw m2 $xcN $nline(outp) $nline(outn) 0.2
set xb1 [expr {$xcN - 1.0}]
set xb2 [expr {$xcN + 1.0}]
hw m3 $xON $xb1 $nline(outn) 0.4
hw m3 $xb2 [expr {$xNr + 0.5}] $nline(outp) 0.4
via 3 $xb1 $nline(outn)
via 3 $xb2 $nline(outp)
vw m4 $xb1 $nline(outn) $nline(outp) 0.4
hw m4 $xb1 $xb2 $nline(outp) 0.4

# P row gates: a via stack from each gate bus up to the tap's M5 vertical,
# which crosses the rows from the divider bus (M4) to its capacitor: ta
# under the row, tb over it, each vertical crossing the other's bus once
foreach {xv x1 x2 yb} [list $xTA $pc1 $pc2 $ypbb $xTB $pb1 $pb2 $ypbt] {
    if {$xv < $x1 + 0.3 || $xv > $x2 - 0.3} { error "P row: a tap vertical misses its gate bus" }
    stack 2 5 $xv $yb
}

# --- compensation caps -----------------------------------------------------
# above the P row, each centred on its tap's vertical and so mirrored
# about the axis between ta and tb: XCAN (tb-outn) on the left, XCAP
# (ta-outp) on the right. C1 (top plate, TopMetal1) straight down, TopVia1
# to the end of the vertical; C2 (bottom plate, Metal5) by a tab on its
# inner side down across both output lines, a via stack on its own
set cw  [expr {$C_SQ + 1.2}]                  ;# Metal5 plate
if {$xTA - $xTB < $cw + 1.0} { error "caps: the tap verticals are too close for two plates" }
set yc0 [expr {$ytP1 + 3.2}]
set ycc [expr {$yc0 + $cw/2.0}]
set ydn [expr {$yc0 - 2.6}]
foreach {nm xm net s} [list XCAN $xTB outn 1 XCAP $xTA outp -1] {
    set xc [expr {$xm - $cw/2.0}]
    box ${xc}um ${yc0}um ${xc}um ${yc0}um
    magic::gencell sg13g2::cap_cmim $nm w $C_SQ l $C_SQ
    rect m6 [expr {$xm-0.9}] $ycc [expr {$xm+0.9}] [expr {$ydn-0.9}]
    rect m5 [expr {$xm-0.5}] [expr {$ydn-0.5}] [expr {$xm+0.5}] [expr {$ydn+0.5}]
    rect via5 [expr {$xm-0.31}] [expr {$ydn-0.31}] [expr {$xm+0.31}] [expr {$ydn+0.31}]
    set xt [expr {$xm + $s*($cw/2.0 - 0.5)}]
    rect m5 [expr {$xt-0.4}] [expr {$pline(outn) - 0.4}] [expr {$xt+0.4}] [expr {$yc0 + 0.5}]
    stack 3 5 $xt $pline($net)
}
via 4 $xTA $yTA
via 4 $xTB $yTB
vw m5 $xTA $yTA $ydn 0.4
vw m5 $xTB $yTB $ydn 0.4

# --- ports -----------------------------------------------------------------
# the inputs on their buses (Metal2), at the buses' left ends: no wire of
# theirs runs beside an output line
pin inp m2 [expr {$nb1 + 0.2}] $ynbt
pin inn m2 [expr {$nc1 + 0.2}] $ynbb
vw m4 $xOP $pline(outp) [expr {$pline(outp) + 1.0}] 0.4
vw m4 $xON $pline(outn) [expr {$pline(outn) + 1.0}] 0.4
pin outp m4 $xOP [expr {$pline(outp) + 1.0}]
pin outn m4 $xON [expr {$pline(outn) + 1.0}]
foreach net {t0 t1 t2 t3 vcn vcnc} {
    set xs [tcl::mathfunc::min {*}$gnall($net)]
    hw m3 [expr {$xSl - 1.0}] $xs $ygn($net) 0.4
    pin $net m3 [expr {$xSl - 1.0}] $ygn($net)
}
pin vdd m4 $xVDD $pline(vdd)
pin vss m4 $xVSS $nline(vss)

# --- write -----------------------------------------------------------------
select top cell
writeall force
gds write ppfamp.gds
puts "ppfamp.tcl: RA $NA x [format %.3f $LA] um, R2 $N2 x [format %.3f $L2] um, N row $norder, P row $porder"
puts "ppfamp.tcl: wrote ppfamp.gds"
quit -noprompt
