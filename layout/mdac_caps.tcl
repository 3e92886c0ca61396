# ---------------------------------------------------------------------------
# mdac_caps: capacitor pair of the flip-around MDAC, drawn in Magic
# ---------------------------------------------------------------------------
# 16 cap_cmim units of 6.4 um (cells/mdac_caps.spice) on a 4 x 4
# common-centroid grid, a ring of 20 dummy units, top plates on TopMetal2,
# bottom plates on Metal4 tracks and Metal3 trunks. Origin at the grid's
# centre. Run in build/layout by `make build/layout/mdac_caps.gds`.
#
# Left-right mirror: the grid maps Cs onto Cf of the same side, and the
# top-plate wiring, the trunks, the tabs and the dummy ring are mirror
# images, so each top plate sees the same wiring from its Cs and its Cf.
# Where a bottom-plate track must cross the centre line its mirror twin
# runs on another track of the same row, under the same plates.

# --- set-up ----------------------------------------------------------------
# no GDS is left from an earlier run if this one stops on an error
file delete -force mdac_caps.gds
cellname rename (UNNAMED) mdac_caps
snap internal

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
# a rectangle and its left-right mirror image
proc rect2 {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}
proc unit {name x y} {
    box [expr {$x-3.8}]um [expr {$y-3.8}]um [expr {$x-3.8}]um [expr {$y-3.8}]um
    magic::gencell sg13g2::cap_cmim $name w 6.4 l 6.4
}
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# --- grid ------------------------------------------------------------------
set P  9.0          ;# unit pitch: 7.6 um of Metal5 plate, 1.4 um channel
set Y1 5.8          ;# rows 1 and 2 at +-5.8 um: a 4 um middle channel for the TopMetal1 bridges of vxn
set XS {-13.5 -4.5 4.5 13.5}
set YS [list [expr {$Y1+$P}] $Y1 [expr {-$Y1}] [expr {-$Y1-$P}]]
# A = Csp, B = Cfp, C = Csn, D = Cfn; each row and column holds one of each
set GRID {{A D C B} {B C D A} {C B A D} {D A B C}}
set NET  {A bsp B bfp C bsn D bfn}
# Metal3 trunk of each bottom-plate net (A and B, C and D mirror twins)
array set XT {A -1.5 B 1.5 C 2.5 D -2.5}
# Metal4 track of each unit, offset from its row's centre; twins share a
# track where their spans do not meet (rows 0 and 3)
set TRACK(0) {A -0.8 B -0.8 C  0.8 D 0.8}
set TRACK(1) {A -2.4 B -1.6 C  0.8 D 1.6}
set TRACK(2) {A -0.8 B -1.6 C  0.8 D 1.6}
set TRACK(3) {A -0.8 B -0.8 C  0.8 D 0.8}
set YB -28.6        ;# bottom edge: vxp, bsp, bfp
set YT  28.6        ;# top edge: vxn, bsn, bfn

# --- units -----------------------------------------------------------------
# each: TopVia2 at the centre of its top plate; a Metal5 tab below the
# plate, its Via4 0.85 um from the MIM (Magic's MIM.i: 0.81); Via3 to a Metal3
# stub up to the unit's Metal4 track, which runs to the net's trunk
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set x [lindex $XS $c]
        set y [lindex $YS $r]
        set k [lindex $GRID $r $c]
        unit [dict get $NET $k]_$r$c $x $y
        rect via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
        rect m5   [expr {$x-0.25}] [expr {$y-4.35}] [expr {$x+0.25}] [expr {$y-3.8}]
        rect m4   [expr {$x-0.25}] [expr {$y-4.35}] [expr {$x+0.25}] [expr {$y-3.95}]
        rect via4 [expr {$x-0.1}]  [expr {$y-4.25}] [expr {$x+0.1}]  [expr {$y-4.05}]
        rect via3 [expr {$x-0.1}]  [expr {$y-4.25}] [expr {$x+0.1}]  [expr {$y-4.05}]
        set yt [expr {$y + [dict get $TRACK($r) $k]}]
        set xt $XT($k)
        rect m3   [expr {$x-0.15}] [expr {$y-4.35}] [expr {$x+0.15}] [expr {$yt+0.15}]
        rect via3 [expr {$x-0.1}]  [expr {$yt-0.1}] [expr {$x+0.1}]  [expr {$yt+0.1}]
        rect m4   [expr {min($x,$xt)-0.15}] [expr {$yt-0.15}] [expr {max($x,$xt)+0.15}] [expr {$yt+0.15}]
        rect via3 [expr {$xt-0.1}] [expr {$yt-0.1}] [expr {$xt+0.1}] [expr {$yt+0.1}]
    }
}

# --- bottom plates: Metal3 trunks ------------------------------------------
# p-side trunks from the top row's track to the bottom edge, n-side ones
# from the top edge to the bottom row's track
foreach k {A B} {
    set y [expr {[lindex $YS 0] + [dict get $TRACK(0) $k] + 0.15}]
    rect m3 [expr {$XT($k)-0.15}] $YB [expr {$XT($k)+0.15}] $y
}
foreach k {C D} {
    set y [expr {[lindex $YS 3] + [dict get $TRACK(3) $k] - 0.15}]
    rect m3 [expr {$XT($k)-0.15}] $y [expr {$XT($k)+0.15}] $YT
}

# --- top plates: TopMetal2 -------------------------------------------------
# (coordinates for P = 9, Y1 = 5.8; rect2 lines name their left half)
# vxp: the pairs of columns 0 and 3 (rows 0, 1), the block of columns 1, 2
# (rows 2, 3), a bridge down each channel at x = +-9 from row 1 to row 2,
# out at the bottom edge
rect2 m7 -14.5   4.8 -12.5  15.8    ;# columns 0 and 3, rows 0 and 1
rect2 m7  -5.5 -15.8  -3.5  -4.8    ;# columns 1 and 2, rows 2 and 3
rect  m7  -5.5 -15.8   5.5 -13.8    ;# row 3, columns 1 and 2
rect  m7  -1.0   $YB   1.0 -13.8    ;# out to vxp
rect2 m7 -14.5   4.8  -8.0   6.8    ;# bridge: row 1 into the channel,
rect2 m7 -10.0  -6.8  -8.0   6.8    ;#   down the channel,
rect2 m7 -10.0  -6.8  -3.5  -4.8    ;#   row 2 out of the channel
# vxn: the same with rows swapped, out at the top edge; its bridges cross
# under those of vxp on TopMetal1 along the middle channel
rect2 m7  -5.5  -1.0  -3.5  15.8    ;# columns 1 and 2, rows 0 and 1, down to the bridge
rect  m7  -5.5  13.8   5.5  15.8    ;# row 0, columns 1 and 2
rect  m7  -1.0  13.8   1.0   $YT    ;# out to vxn
rect2 m7 -14.5 -15.8 -12.5   1.0    ;# columns 0 and 3, rows 2 and 3, up to the bridge
rect2 m6 -14.45 -0.95 -3.55  0.95   ;# bridge on TopMetal1: 1.85 um from the plates (TM1.b 1.64)
rect2 via6 -14.45 -0.95 -12.55 0.95
rect2 via6  -5.45 -0.95  -3.55 0.95

# --- dummy ring ------------------------------------------------------------
# both plates of every dummy on the substrate: a quiet node that needs no
# port, and LVS drops the shorted dummies. Top plates join on TopMetal2,
# bottom plates on a Metal5 band; a Metal1-to-TopMetal2 stack on a ptap at
# the middle of each side ties both to the substrate.
set YD [expr {$Y1 + 2*$P}]
set nd 0
foreach y [list $YD [expr {-$YD}]] {
    foreach x {-22.5 -13.5 -4.5 4.5 13.5 22.5} {
        unit dummy[incr nd] $x $y
        rect via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
    }
}
foreach x {-22.5 22.5} {
    foreach y $YS {
        unit dummy[incr nd] $x $y
        rect via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
    }
}
set E [expr {$YD + 3.8}]
rect  m5 -26.3 [expr {$YD-3.8}] 26.3 $E                 ;# top band
rect  m5 -26.3 [expr {-$E}] 26.3 [expr {-$YD+3.8}]      ;# bottom band
rect2 m5 -26.3 [expr {-$E}] -18.7 $E                     ;# side bands
rect2 m7 -23.5 [expr {$YD-1}] -3.5 [expr {$YD+1}]         ;# top row
rect2 m7 -23.5 [expr {-$YD-1}] -3.5 [expr {-$YD+1}]       ;# bottom row
rect2 m7 -23.5 [expr {-$YD-1}] -21.5 [expr {$YD+1}]       ;# side columns
foreach x {-22.5 22.5} {
    box [expr {$x-1}]um -1um [expr {$x-1}]um -1um
    magic::gencell sg13g2::via tie_[expr {$x < 0 ? "w" : "e"}] metalbot metal1 metaltop metal7 nxcuts 1 nycuts 1
    rect ptapc [expr {$x-0.5}] -0.5 [expr {$x+0.5}] 0.5
}

# --- ports -----------------------------------------------------------------
pin vxp m7 -1.0 $YB 1.0 [expr {$YB+2}]
pin vxn m7 -1.0 [expr {$YT-2}] 1.0 $YT
pin bsp m3 [expr {$XT(A)-0.15}] $YB [expr {$XT(A)+0.15}] [expr {$YB+0.5}]
pin bsn m3 [expr {$XT(C)-0.15}] [expr {$YT-0.5}] [expr {$XT(C)+0.15}] $YT
pin bfp m3 [expr {$XT(B)-0.15}] $YB [expr {$XT(B)+0.15}] [expr {$YB+0.5}]
pin bfn m3 [expr {$XT(D)-0.15}] [expr {$YT-0.5}] [expr {$XT(D)+0.15}] $YT

# --- output ----------------------------------------------------------------
select clear
writeall force
gds write mdac_caps.gds
puts "mdac_caps.tcl: wrote mdac_caps.gds"
quit -noprompt
