# lna_core: the drawn core of esker-wake (architecture, "Blocks and ports": lna_core).
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core.tcl
# Writes build/layout/lna_core.gds. Devices come from the kit's generator (magic::gencell); everything
# else is painted here. Units are um; every coordinate is on the 5 nm grid.
#
# Floorplan, bottom to top (x: the pair block spans 0 to 44.26, its centre line is x = 22.13):
#   substrate ring (ptap, VSS) around everything
#   tail array: 6 rows of 6 tail units (20u/1u, 4 fingers of 5u), the 4 replica-tail units at the centre,
#              ptap stripes after rows 1 and 3; TAIL's metal3 plates and metal4 plane over it
#   channel D: a ptap stripe, the TAIL line (over units 0 and 1) and the VTAIL line
#   half B: outer channel (the cascode gate bus VCG), cascode row CN4 CR1 CP4 under its drain sheets
#           (metal2 to TopMetal1; over each a TopMetal2 band to its side's spine) with a ptap stripe
#           outboard of it, abutted to the pair row N8 R2 P8 under its source sheets (review DR-33); in
#           its centre gap the source leads (TopMetal1 and TopMetal2) down to the bottom edge
#   channel B: a ptap stripe beside each half's pair row, the gate strips of both halves and the gates'
#              crossover (metal4, metal5) in the centre column under the sources' crossover (TopMetal1,
#              TopMetal2), the VBG and RT tracks (metal2); pull-downs and EN inverter at its two ends, the
#              cascode gate switches under the left end; the gate leads (TopMetal1) from the GP and GN
#              pads at the left and right edges over half A's strips
#   half A: pair row P8 R2 N8, the cascode row CP4 CR1 CN4 abutted to it under its drain sheets and the DP
#           and DN bands (the drains' crossing), a ptap stripe outboard of it, outer channel (the cascode
#           gate bus VCG)
#   left and right sides: the DN and DP spines (TopMetal2) from half B to the top edge
#   above the top ring: the cascode gate node's MIM decoupling (VCG to VSS), under the drain leads
#   landing pads (review DR-34): GP and GN at the left and right edges, SP, TAIL and SN at the bottom
#   edge, DN and DP at the top edge (see "landing pads")
# Half B is half A mirrored about channel B with P and N exchanged, so P (top left, bottom right), N (top
# right, bottom left) and the replica (centre column) share one centroid: the pair units, the cascode
# units and their replicas each form a common-centroid quad. P and N mirror each other about x = 22.13.

set out_dir build/layout
file mkdir $out_dir
load lna_core -force
snap internal

# ---------------------------------------------------------------- helpers
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
# paint a rectangle (global um)
proc R {layer x1 y1 x2 y2} {
    set a [g [expr {min($x1,$x2)}]]; set b [g [expr {min($y1,$y2)}]]
    set c [g [expr {max($x1,$x2)}]]; set d [g [expr {max($y1,$y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}
# half transform: local y (yl) to global y
set HY 0.0
set HS 1
proc Y {yl} { return [expr {$::HY + $::HS * $yl}] }
proc HR {layer x1 y1 x2 y2} { R $layer $x1 [Y $y1] $x2 [Y $y2] }
# metal below and above each via type
array set VLO {via1 m1 via2 m2 via3 m3 via4 m4}
array set VHI {via1 m2 via2 m3 via3 m4 via4 m5}
# a via of area w x h centred on (x, y); both metals overlap it by 0.05 on every side
proc V {type x y {w 0.2} {h 0.2}} {
    set x1 [expr {$x - $w/2.0}]; set x2 [expr {$x + $w/2.0}]
    set y1 [expr {$y - $h/2.0}]; set y2 [expr {$y + $h/2.0}]
    R $::VLO($type) [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
    R $::VHI($type) [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
    R $type $x1 $y1 $x2 $y2
}
# a stack of vias from metal lo to metal hi (1..5) at (x, y), with 0.3 x 0.5 pads (min. area 0.144)
proc STACK {x y lo hi} {
    for {set m $lo} {$m < $hi} {incr m} {
        R m$m [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
        R m[expr {$m+1}] [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        V via$m $x $y
    }
}
# a vertical wire of metal m (width w) from y1 to y2 at x
proc VW {m x y1 y2 {w 0.3}} { R m$m [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
# one device from the kit's generator, lower left corner at (x, y)
proc DEV {name type x y args} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    eval magic::gencell sg13g2::$type $name $args
    select clear
}
proc label_at {name layer x y {port 0} {rect {}}} {
    if {[llength $rect] == 4} {
        # a label over a whole landing pad: Magic writes it as a pin shape of the pad's size (the drawn
        # bench takes the pad from it, where the pad's metal runs on into its bus)
        lassign $rect x0 y0 x1 y1
        box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    } else {
        box values [g $x]um [g $y]um [g $x]um [g $y]um
    }
    label $name c $layer
    if {$port > 0} {
        select area label
        port make $port
        port $name use signal
        select clear
    }
}

# ---------------------------------------------------------------- device rows (x)
# Pitches of the kit's generator: a 0.13 um finger every 0.51 um, a 1 um finger every 1.38 um;
# a device of nf fingers is 0.3 + nf * pitch wide, stripe k of it sits at 0.15 + k * pitch.
set PP 0.51
set TP 1.38
# pair row: dummy, 8 units (32 fingers), replica 2 units (8 fingers), 8 units, dummy.
# 0.5 um between a dummy and its row (one diffusion space and more); 1.5 um each side of the replica
# so that the crossovers of channel B and the replica's spines have room in the centre column.
set xDL 0.0
set xL  1.82
set xR  19.94
set xN  25.82
set xDR 42.94
set XC  22.13
# cascode row: 4 units over each 8-unit pair segment, 1 replica unit over the replica, each centred,
# so that its stripes fall on the pair's stripe grid (offsets of 8 and 2 fingers) and the pair's drain
# risers rise straight into the cascode's source strap
set cL  5.90
set cR  20.96
set cN  29.90
set cDL 4.08
set cDR 38.86
set xREP [expr {$cR + 0.15 + 3*$PP}]   ;# 22.64, the REP spine
# vertical stack of one half (local y, away from channel B)
# cascode row abutted to the pair row (review DR-33: XP short): the two rows' widened gate bars (metal1)
# 0.22 um apart, 0.96 um between the devices; channel A holds only XP's risers
set yC 7.95
# outer channel tracks (M4): the cascode gate bus (VCG) on o0 in half A and on o1 in half B (the drains'
# links run on the top metals, see "drain links")
set o0 {16.7 17.5}
set o1 {17.9 18.7}

# ---------------------------------------------------------------- global y
set yRing0 0.0          ;# bottom ring
set YT     3.0          ;# first tail row
set TR     6.14         ;# tail row pitch: 5.74 rows, gate bars of neighbouring rows merged
set NTR    6
# two ptap stripes in the tail array (after rows 1 and 3) each add TS to its height and move everything
# above it up
set TS     1.62
# and half B stands DG higher above channel D than before (its outer channel's DN line, metal4 then, was
# 0.4 um from the VTAIL line: DN saw 4.9 fF of VTAIL, DP none; design review, DR-22); the drain links'
# TopMetal1 sheets in half B stop 0.8 um short of the VTAIL line
set DG     2.0
set hyB    [expr {62.6 + 2*$TS + $DG}]   ;# channel B lower edge (half B's pair row top)
set hyA    [expr {73.0 + 2*$TS + $DG}]   ;# channel B upper edge (half A's pair row bottom)
# channel B tracks (M4), top to bottom; each 0.8 um on a 1.2 um pitch
proc TK {i} { return [list [expr {$::hyA - 1.4 - 1.2*$i}] [expr {$::hyA - 0.6 - 1.2*$i}]] }
# Channel B holds each half's gate strips (metal1 to metal5, 2.83 um from the pair's near edge: local
# -2.6 to 0.23) and, between them (5.2 um), the gates' crossover (metal4 and metal5, see "channel B"),
# and under it the replica's VBG and RT tracks (metal2, 0.6 um) either side of the ENB line; right of the
# crossover VBG runs on in metal4 (tVBG4) to its pull-down. tG_A is where the pull-downs' GP and GN
# feeders (metal4) join half A's strips.
set tG_A [TK 0]
set tVBG [list [expr {$hyA - 4.84}] [expr {$hyA - 4.24}]]
set tVBG4 [list [expr {$hyA - 6.0}] [expr {$hyA - 5.2}]]
set tRT  [list [expr {$hyA - 6.34}] [expr {$hyA - 5.74}]]
set yENB [list [expr {$hyA - 5.45}] [expr {$hyA - 5.15}]]  ;# ENB on M2 between t3 and t4
set yRingT [expr {93.5 + 2*$TS + $DG}]   ;# top ring outer edge
set yMIM [expr {$yRingT + 4.5}]          ;# the VCG MIMs' lower edge (see vcg_block)
set xRing0 -10.0
set xRing1 54.26
set RW 1.0              ;# ring width
# side lines: VCG (M3) left, VTAIL (M3) right, mirrored (the DP and DN spines, TopMetal2, run 0.6 um
# inside them: see "drain links"); VDD (M3) left, from the cascode gate switches to the EN inverter and
# the port
set xVCG -3.4
set xVDD -2.2
set xVT  [expr {2*$XC - $xVCG}]   ;# 47.66

proc mid {l} { return [expr {([lindex $l 0] + [lindex $l 1]) / 2.0}] }
# x mirrored about the centre line for side -1 (the N side of a P/N pair)
proc MX {side x} { return [expr {$side > 0 ? $x : 2*$::XC - $x}] }

# a pair's drain riser on stripe x: drain strap to the source strap of the cascode segment above it (cx0,
# cnf fingers), only where the stripe lies under that segment (the drain strap joins the rest)
proc drain_riser {x cx0 cnf} {
    set cx1 [expr {$cx0 + 0.3 + $cnf * $::PP}]
    if {$x > $cx0 && $x < $cx1} {
        V via2 $x [Y 5.59] 0.2 0.61
        V via2 $x [Y [expr {$::yC + 1.4}]] 0.2 0.61
        VW 3 $x [Y 5.19] [Y [expr {$::yC + 1.8}]]
    }
}

# ---------------------------------------------------------------- one pair segment
# nf fingers at x0; stripes k even are sources, k odd drains (fewer drain stripes: less capacitance at
# XP). Both ends of every gate finger are contacted (topc, botc) and tied by a metal1 bar each side.
# Tracks (metal3, 0.3 wide, over the stripes, one of each a unit): k = 0 mod 4 gate links (near bar to
# far bar, then to channel B); k = 2 mod 4 the source riser below the source strap (to channel B) and
# the drain riser above the drain strap (to the cascode, where it lies under one); odd k empty, so that no gate
# link runs beside a drain riser (gate-drain coupling is Miller-multiplied at the input).
proc pair_seg {name x0 nf gTrack sTrack cx0 cnf {rf 0}} {
    set w [expr {0.3 + $nf * $::PP}]
    set x1 [expr {$x0 + $w}]
    DEV $name sg13_lv_nmos $x0 [expr {min([Y 0], [Y 6.99])}] w 6.25 l 0.13 nf $nf topc 1 botc 1 \
        guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
    # gate bars widened outwards to 0.6 um for the via stacks (0.21 um from the stripes)
    HR m1 [expr {$x0+0.15}] -0.37 [expr {$x1-0.15}] 0.23
    if {$rf} {
        pair_rf $x0 $nf $cx0 $cnf
        return
    }
    HR m1 [expr {$x0+0.15}] 6.76 [expr {$x1-0.15}] 7.36
    # straps (metal2, 0.8 um: two via1 cuts on every stripe; 0.6 mA at most along a segment's strap):
    # source strap near channel B, drain strap near the cascode
    HR m2 [expr {$x0+0.02}] 1.0 [expr {$x1-0.02}] 1.8
    HR m2 [expr {$x0+0.02}] 5.19 [expr {$x1-0.02}] 5.99
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + 0.15 + $k * $::PP}]
        if {$k % 2 == 0} {
            V via1 $x [Y 1.4] 0.2 0.61
        } else {
            V via1 $x [Y 5.59] 0.2 0.61
        }
        switch [expr {$k % 4}] {
            0 {
                # gate link: far bar, near bar, channel-B gate bus; the middle one (k = 4, on the centre
                # line under GN's bar in channel B) stops at the near bar
                STACK $x [Y 7.06] 1 3
                STACK $x [Y -0.07] 1 3
                if {$k == 4} {
                    VW 3 $x [Y 7.31] [Y -0.32]
                } else {
                    set yb [expr {$::HS > 0 ? [lindex $gTrack 0] : [lindex $gTrack 1]}]
                    VW 3 $x [Y 7.31] $yb
                    V via2 $x [mid $gTrack] 0.2 0.2
                }
            }
            2 {
                # source riser: strap to the channel-B source bus
                V via2 $x [Y 1.4] 0.2 0.61
                set yb [expr {$::HS > 0 ? [lindex $sTrack 0] : [lindex $sTrack 1]}]
                VW 3 $x [Y 1.8] $yb
                V via2 $x [mid $sTrack] 0.2 0.2
                drain_riser $x $cx0 $cnf
            }
        }
    }
}

# The RF wiring of a pair segment (the core's pairs; the replica keeps pair_seg's risers to VBG and RT).
# Gate: the near gate bar (metal1) grown into channel B to 2.83 um, and a strip of metal2 to metal5 over
# it (local -2.6 to 0.23; metal4 and metal5 stop at -0.6, 1.15 um from the source sheet, to keep the
# gate-source coupling down), via arrays between every two layers along the whole segment; the far bar's
# links (metal3, k = 0 mod 4) come down into the strip. Source: a sheet of metal2 (local 0.55 to 4.75,
# over two thirds of the fingers), a via1 column on every source stripe (ten cuts), metal3 between the
# gate links, metal4 and metal5 over it all, via arrays between them; the sheet's metal5 takes the
# top-metal source link (see "source links"). Drain: as pair_seg (strap, risers).
proc pair_rf {x0 nf cx0 cnf} {
    set w [expr {0.3 + $nf * $::PP}]
    set x1 [expr {$x0 + $w}]
    # gate strip
    HR m1 [expr {$x0+0.15}] -2.6 [expr {$x1-0.15}] 0.23
    foreach m {m2 m3} { HR $m [expr {$x0+0.02}] -2.6 [expr {$x1-0.02}] 0.23 }
    foreach m {m4 m5} { HR $m [expr {$x0+0.02}] -2.6 [expr {$x1-0.02}] -0.6 }
    HR via1 [expr {$x0+0.2}] -2.55 [expr {$x1-0.2}] 0.18
    HR via2 [expr {$x0+0.1}] -2.55 [expr {$x1-0.1}] 0.18
    foreach v {via3 via4} { HR $v [expr {$x0+0.1}] -2.55 [expr {$x1-0.1}] -0.65 }
    # source sheet
    foreach m {m2 m4 m5} { HR $m [expr {$x0+0.02}] 0.55 [expr {$x1-0.02}] 4.75 }
    HR via4 [expr {$x0+0.1}] 0.6 [expr {$x1-0.1}] 4.7
    # drain strap, as pair_seg
    HR m2 [expr {$x0+0.02}] 5.19 [expr {$x1-0.02}] 5.99
    # far gate bar: widened outwards to 0.6 um (as pair_seg's) with a metal2 strap along it and a via1
    # row over its whole length, under the links (two to three times the cuts of the links alone)
    HR m1 [expr {$x0+0.15}] 6.76 [expr {$x1-0.15}] 7.36
    HR m2 [expr {$x0+0.15}] 6.81 [expr {$x1-0.15}] 7.31
    HR via1 [expr {$x0+0.2}] 6.96 [expr {$x1-0.2}] 7.16
    # a second gate contact on every finger head: the generator draws one contact a head (0.3 x 0.3 um
    # poly); each head grows 0.34 um outwards, away from the channel (under the bars' metal1), and takes
    # one more contact 0.18 um beyond the generator's, so that the 15 ohm contacts come two a head
    for {set j 0} {$j < $nf} {incr j} {
        set xf [expr {$x0 + 0.405 + $j * $::PP}]
        HR poly [expr {$xf-0.15}] -0.34 [expr {$xf+0.15}] 0.05
        HR pc [expr {$xf-0.08}] -0.27 [expr {$xf+0.08}] -0.11
        HR poly [expr {$xf-0.15}] 6.94 [expr {$xf+0.15}] 7.33
        HR pc [expr {$xf-0.08}] 7.10 [expr {$xf+0.08}] 7.26
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + 0.15 + $k * $::PP}]
        if {$k % 2 == 0} {
            HR via1 [expr {$x-0.1}] 0.6 [expr {$x+0.1}] 4.7
        } else {
            V via1 $x [Y 5.59] 0.2 0.61
        }
        if {$k % 4 == 0} {
            # gate link: far bar down into the strip (three cuts of via1 and five of via2 on the far bar)
            # (two at the segment's ends, kept inside it)
            set pl [expr {$k == 0 ? 0.15 : 0.66}]
            set pr [expr {$k == $nf ? 0.15 : 0.66}]
            # the link's metal2 and metal3 grown down to 6.5 (0.51 um from the drain strap) over 0.72 um
            # for a second row of via2 (two cuts), kept 0.51 um from the drain risers (XP)
            foreach m {m1 m2 m3} { HR $m [expr {$x-$pl}] 6.81 [expr {$x+$pr}] 7.31 }
            set ql [expr {min($pl, 0.36)}]
            set qr [expr {min($pr, 0.36)}]
            foreach m {m2 m3} { HR $m [expr {$x-$ql}] 6.5 [expr {$x+$qr}] 6.81 }
            foreach v {via1 via2} { HR $v [expr {$x-$pl+0.05}] 6.96 [expr {$x+$pr-0.05}] 7.16 }
            HR via2 [expr {$x-$ql+0.05}] 6.55 [expr {$x+$qr-0.05}] 6.75
            STACK $x [Y -0.07] 1 3
            VW 3 $x [Y 7.31] [Y 0.0]
            # metal3 of the source sheet between this link and the next
            if {$k < $nf} {
                set p0 [expr {$x + 0.4}]
                set p1 [expr {$x + 4*$::PP - 0.4}]
                HR m3 $p0 0.55 $p1 4.75
                HR via2 [expr {$p0+0.05}] 0.6 [expr {$p1-0.05}] 4.7
                HR via3 [expr {$p0+0.05}] 0.6 [expr {$p1-0.05}] 4.7
            }
        }
        if {$k % 4 == 2} {
            drain_riser $x $cx0 $cnf
        }
    }
}

# one cascode segment: nf fingers at x0 on row yC; stripes m even are sources (the pair's drain node),
# m odd drains (fewer: less capacitance on the tank node). Gates (VDD) contacted both ends; gate links
# on the tracks m mod 4 in gmods (the pair's drain risers arrive on the tracks m = 2 mod 4 from below).
# sheet 1 (the core's cascodes, DP and DN): the drain sheet of drain_sheet over the segment; sheet 0
# (the replica): the drain strap alone, which REP takes up on its own track.
proc casc_seg {name x0 nf gmods sheet} {
    set w [expr {0.3 + $nf * $::PP}]
    set x1 [expr {$x0 + $w}]
    set y0 $::yC
    DEV $name sg13_lv_nmos $x0 [expr {min([Y $y0], [Y [expr {$y0+6.99}]])}] w 6.25 l 0.13 nf $nf \
        topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
    HR m1 [expr {$x0+0.15}] [expr {$y0-0.37}] [expr {$x1-0.15}] [expr {$y0+0.23}]
    HR m1 [expr {$x0+0.15}] [expr {$y0+6.76}] [expr {$x1-0.15}] [expr {$y0+7.36}]
    HR m2 [expr {$x0+0.02}] [expr {$y0+1.0}] [expr {$x1-0.02}] [expr {$y0+1.8}]
    HR m2 [expr {$x0+0.02}] [expr {$y0+5.19}] [expr {$x1-0.02}] [expr {$y0+5.99}]
    for {set m 0} {$m <= $nf} {incr m} {
        set x [expr {$x0 + 0.15 + $m * $::PP}]
        if {$m % 2 == 0} {
            V via1 $x [Y [expr {$y0+1.4}]] 0.2 0.61
        } elseif {!$sheet} {
            V via1 $x [Y [expr {$y0+5.59}]] 0.2 0.61
        }
        if {[lsearch $gmods [expr {$m % 4}]] >= 0} {
            # gate link: near bar, far bar, VDD bus o0
            STACK $x [Y [expr {$y0-0.07}]] 1 3
            STACK $x [Y [expr {$y0+7.06}]] 1 3
            VW 3 $x [Y [expr {$y0-0.32}]] [Y [lindex $::oV 1]]
            V via3 $x [Y [mid $::oV]] 0.2 0.2
        }
    }
    if {$sheet} { drain_sheet $x0 $nf }
}

# The drain sheet of a core cascode segment (DP or DN; review DR-36: the drop and the current a cut
# carries). On every drain stripe a metal2 column from 0.25 um above the source strap into the drain
# strap, with a via1 column and a via2 column (nine cuts each); metal3 plates between the gate links
# (0.24 um from them) over the drain half of the device, with via3 arrays; metal4 and metal5 sheets over
# the segment (y0 + 2.05 to y0 + 7.3, under the VDD bus) with a via4 array, and a TopVia1 array up to the
# segment's TopMetal1 sheet, which the drain links (top metals, below) draw and join.
proc drain_sheet {x0 nf} {
    set x1 [expr {$x0 + 0.3 + $nf * $::PP}]
    set y0 $::yC
    set ya [expr {$y0 + 2.05}]
    set yb [expr {$y0 + 5.99}]
    set yt [expr {$y0 + 7.3}]
    foreach m {m4 m5} { HR $m [expr {$x0+0.02}] $ya [expr {$x1-0.02}] $yt }
    for {set m 0} {$m < $nf} {incr m 4} {
        set p0 [expr {$x0 + 0.15 + $m * $::PP + 0.39}]
        set p1 [expr {$x0 + 0.15 + ($m + 4) * $::PP - 0.39}]
        HR m3 $p0 $ya $p1 $yb
    }
    for {set m 1} {$m < $nf} {incr m 2} {
        set x [expr {$x0 + 0.15 + $m * $::PP}]
        HR m2 [expr {$x-0.15}] $ya [expr {$x+0.15}] $yb
        HR via1 [expr {$x-0.1}] [expr {$ya+0.1}] [expr {$x+0.1}] [expr {$yb-0.1}]
        HR via2 [expr {$x-0.1}] [expr {$ya+0.1}] [expr {$x+0.1}] [expr {$yb-0.1}]
    }
    for {set m 0} {$m < $nf} {incr m 4} {
        set p0 [expr {$x0 + 0.15 + $m * $::PP + 0.39}]
        set p1 [expr {$x0 + 0.15 + ($m + 4) * $::PP - 0.39}]
        HR via3 [expr {$p0+0.05}] [expr {$ya+0.05}] [expr {$p1-0.05}] [expr {$yb-0.05}]
    }
    HR via4 [expr {$x0+0.1}] [expr {$ya+0.05}] [expr {$x1-0.1}] [expr {$yt-0.05}]
    HR via5 [expr {$x0+0.34}] [expr {$ya+0.32}] [expr {$x1-0.34}] [expr {$yt-0.02}]
}

# a dummy of nf fingers (every terminal on VSS: a metal1 plate over it), tied to the ring by metal1
proc dummy {name x0 nf yl0 toRing} {
    set w [expr {0.3 + $nf * $::PP}]
    DEV $name sg13_lv_nmos $x0 [expr {min([Y $yl0], [Y [expr {$yl0+6.99}]])}] w 6.25 l 0.13 nf $nf \
        topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
    HR m1 $x0 [expr {$yl0+0.07}] [expr {$x0+$w}] [expr {$yl0+6.92}]
    HR m1 $toRing [expr {$yl0+0.07}] [expr {$x0+$w}] [expr {$yl0+6.92}]
}

# ---------------------------------------------------------------- the two halves
# side: A (hs = +1, left segment P) or B (hs = -1, left segment N). Gate links of the pair go to the
# half's own gate bus, source risers to its own source bus; the replica's to VBG and RT (shared).
proc half {side} {
    if {$side eq "A"} {
        set ::HY $::hyA; set ::HS 1
        set gT {}; set sT {}
        set ::oV $::o0
    } else {
        set ::HY $::hyB; set ::HS -1
        set gT {}; set sT {}
        set ::oV $::o1
    }
    set xr0 [expr {$::xRing0 + $::RW/2.0}]
    set xr1 [expr {$::xRing1 - $::RW/2.0}]
    # pair row
    dummy pd${side}L $::xDL 2 0.0 $xr0
    dummy pd${side}R $::xDR 2 0.0 $xr1
    pair_seg p${side}L $::xL 32 {} {} $::cL 16 1
    pair_seg p${side}C $::xR 8 $::tVBG $::tRT $::cR 4
    pair_seg p${side}R $::xN 32 {} {} $::cN 16 1
    # cascode row
    dummy cd${side}L $::cDL 2 $::yC $xr0
    dummy cd${side}R $::cDR 2 $::yC $xr1
    casc_seg c${side}L $::cL 16 {0} 1
    casc_seg c${side}C $::cR 4 {2} 0
    casc_seg c${side}R $::cN 16 {0} 1
    # cascode gate bus (VCG, o0 in half A, o1 in half B) from the VCG line (left) over every cascode gate
    # link, as far past the centre line on the right (under DN's spine) as on the left (under DP's spine)
    HR m4 [expr {$::xVCG - 0.2}] [lindex $::oV 0] [expr {2*$::XC - $::xVCG + 0.2}] [lindex $::oV 1]
    V via3 $::xVCG [Y [mid $::oV]] 0.2 0.2
    # REP: the replica cascode's drain strap, up to the REP spine (metal3) on its m = 3 track
    STACK $::xREP [Y [expr {$::yC + 5.59}]] 2 3
}

half A
half B

# ---------------------------------------------------------------- drain links (top metals)
# Each core cascode segment's drain sheet (drain_sheet) is covered by a TopMetal1 sheet, local 11.05 to
# 21.5 in half A and 11.05 to 17.5 in half B (each less dC, the cascode row's move towards the pair row),
# alike in both segments of a half. The drains cross in half A, so that half B's centre gap (between its
# two cascode segments) is free of TopMetal2 for the source leads, which run down to the bottom edge
# (see "source links"). DN: a TopMetal2 spine (4.4 um, x = -4.6 to -0.2) up the left side, from half B's
# band (TopMetal2 over its left segment, local 11.2 to 17.2, TopVia2 array into the sheet) to half A's far
# band (local 17.3 to 21.3), which runs right over both cascodes and into half A's right segment's sheet
# (TopVia2 array there), and on up, 8.8 um wide above the top ring, over the MIM's top plates (VSS) to
# DN's landing pad at the top edge (see "landing pads"). DP is DN mirrored about the centre line, save that
# its half-A band is the near one (local 11.2 to 15.2), which runs left into the left segment's sheet. In
# half A each band passes over the other side's sheet: the two overlaps are equal.
set HY 0.0; set HS 1
set cLx1 [expr {$cL + 0.3 + 16*$PP}]    ;# 14.36
set cNx1 [expr {$cN + 0.3 + 16*$PP}]    ;# 38.36
set xDN0 -4.6
set xDN1 -0.2
set xDP0 [expr {2*$XC - $xDN1}]          ;# 44.46
set xDP1 [expr {2*$XC - $xDN0}]          ;# 48.86
set xDNt0 -9.0                           ;# the leads above the top ring
set xDPt1 [expr {2*$XC - $xDNt0}]        ;# 53.26
set dC [expr {$yC - 9.0}]
set yaN [list [expr {$hyA + 11.2 + $dC}] [expr {$hyA + 15.2 + $dC}]]  ;# half A's near band (DP)
set yaF [list [expr {$hyA + 17.3 + $dC}] [expr {$hyA + 21.3 + $dC}]]  ;# half A's far band (DN)
set ybB [list [expr {$hyB - 17.2 - $dC}] [expr {$hyB - 11.2 - $dC}]]   ;# half B's bands
set yTop [expr {$yMIM + 31.2}]           ;# the top edge: the MIM's bottom plates' top
foreach {x0 x1} [list $cL $cLx1 $cN $cNx1] {
    R m6 [expr {$x0 + 0.02}] [expr {$hyB - 17.5 - $dC}] [expr {$x1 - 0.02}] [expr {$hyB - 11.05 - $dC}]
}
# half A's sheets run on under the whole length of both bands (DP's left to 1.64 um from the MIM's VSS
# tab, right to 0.82 um short of the centre line; DN's its mirror image), so that each band lies over
# TopMetal1 of DP or DN everywhere: the near and the far band then see the same (no substrate, no ring,
# no source link below them), and DP and DN the same coupling to everything under half A's bands
R m6 -2.54 [expr {$hyA + 11.05 + $dC}] [expr {$XC - 0.82}] [expr {$hyA + 21.5 + $dC}]
R m6 [expr {$XC + 0.82}] [expr {$hyA + 11.05 + $dC}] [expr {2*$XC + 2.54}] [expr {$hyA + 21.5 + $dC}]
# spines, and their leads above the top ring to the pads
R m7 $xDN0 [lindex $ybB 0] $xDN1 [lindex $yaF 1]
R m7 $xDP0 [lindex $ybB 0] $xDP1 [lindex $yaF 1]
R m7 $xDNt0 [lindex $yaF 1] $xDN1 $yTop
R m7 $xDP0 [lindex $yaF 1] $xDPt1 $yTop
# half B
R m7 $xDN0 [lindex $ybB 0] [expr {$cLx1 - 0.02}] [lindex $ybB 1]
R via6 [expr {$cL + 0.02}] [lindex $ybB 0] [expr {$cLx1 - 0.02}] [lindex $ybB 1]
R m7 [expr {$cN + 0.02}] [lindex $ybB 0] $xDP1 [lindex $ybB 1]
R via6 [expr {$cN + 0.02}] [lindex $ybB 0] [expr {$cNx1 - 0.02}] [lindex $ybB 1]
# half A: each band 4 um over its own segment (two rows of TopVia2) and 3 um elsewhere
R m7 [expr {$cL + 0.02}] [lindex $yaN 0] $xDP1 [expr {[lindex $yaN 1] - 1.0}]
R m7 [expr {$cL + 0.02}] [lindex $yaN 0] [expr {$cLx1 - 0.02}] [lindex $yaN 1]
R via6 [expr {$cL + 0.02}] [lindex $yaN 0] [expr {$cLx1 - 0.02}] [lindex $yaN 1]
R m7 $xDN0 [lindex $yaF 0] [expr {$cNx1 - 0.02}] [expr {[lindex $yaF 1] - 1.0}]
R m7 [expr {$cN + 0.02}] [lindex $yaF 0] [expr {$cNx1 - 0.02}] [lindex $yaF 1]
R via6 [expr {$cN + 0.02}] [lindex $yaF 0] [expr {$cNx1 - 0.02}] [lindex $yaF 1]

# ---------------------------------------------------------------- spines (metal3, vertical)
# REP: half A's replica cascode drain to half B's, on the empty m = 3 track (metal3, clear of the gates'
# crossover)
VW 3 $xREP [expr {$hyB - $yC - 5.84}] [expr {$hyA + $yC + 5.84}] 0.3
# VCG (metal3, left, 0.4 um: it feeds only gates): half A's cascode gate bus to half B's, past the
# cascode gate switches (vcg_block)
VW 3 $xVCG [expr {$hyB - [lindex $o1 1]}] [expr {$hyA + [lindex $o0 1]}] 0.4

# ---------------------------------------------------------------- channel B: gate links and crossover
# P sits top left and bottom right, N top right and bottom left, so the gates cross in the centre
# column (review DR-32), in a drawing that maps onto itself under a 180 degree rotation about the core's
# centre (x = 22.13, the middle of channel B); the rotation maps each link onto itself, so the two cross
# once, at the centre, one over the other. Both links are metal4 and metal5 stacked (via4 arrays):
#   GN: half A's right strip and half B's left strip run on to 1.75 um past the centre line (2.6 um tall,
#       down to 0.5 um from GP's bar) and join by a 3.5 um vertical bar on it; over the crossing the bar
#       keeps its metal5 alone (its metal4 stops 0.5 um either side of GP's bar);
#   GP: half A's left strip runs on to 2.25 um short of the centre line, an arm (3 um, 6.5 to 3.5 um left
#       of the centre line, clear of XP's link) down from it to a 3 um bar across the middle of channel B,
#       and its image, an arm up from the bar into half B's right strip; over the crossing the bar keeps
#       its metal4 alone (its metal5 stops 0.5 um either side of GN's bar).
# Each link drops one of its two layers over the crossing: GP its metal5 over 4.5 x 3 um, GN its metal4
# over 4 x 3.5 um; GN's bar is the wider one because GN's path to it runs along its strip's run-on, where
# GP's drops at once into its arm: the two sides' r_gate then agree within 3 % (the drawn bench's
# r_gate_pn_pct; a 4 um bar for both left GN 8 % above GP, and a 4 um GN bar over the replica's VBG links
# gave GN-VBG 1.1 fF more than GP-VBG). The centre column's other nets keep off metal4 and metal5 there:
# the RX link and the REP spine run in metal3 on the replica's empty tracks, the RT spine stops in half
# B's replica pair row on its k = 6 riser, the replica's middle gate link stops at its near bar, and the
# VBG and RT tracks run in metal2 under the crossing.
set xRX 21.62 ;# RX (metal3) half A's replica drain strap to half B's (the replica's empty k = 3 track)
set xRT 23.24 ;# RT spine (metal5) from the replica tail up to half B's k = 6 riser
set xNe [expr {$xN + 0.3 + 32*$PP}]   ;# 42.44
set xRe [expr {$xR + 0.3 + 8*$PP}]    ;# 24.32
set xLe [expr {$xL + 0.3 + 32*$PP}]   ;# 18.44
# pull-down and inverter row at the two ends of channel B (see below)
set yb [expr {68.4 + 2*$TS + $DG}]
set xMPD1 -8.0
set xMPD2 [expr {2*$XC - $xMPD1 - 0.81}]  ;# mirror of MPD1 about the centre line: 51.45
set xMPD3 49.8
set xMPD4 48.15
set xGPd [expr {$xMPD1 + 0.66}]           ;# MPD1 drain stripe (GP)
set xGNd [expr {$xMPD2 + 0.15}]           ;# MPD2 drain stripe (GN), its mirror
set xVBGd [expr {$xMPD3 + 0.15}]
set xVTd [expr {$xMPD4 + 0.15}]
proc TR4 {track x1 x2} { R m4 $x1 [lindex $track 0] $x2 [lindex $track 1] }
set yGA [list [expr {$hyA - 2.6}] [expr {$hyA - 0.6}]]    ;# half A's gate strips (metal4, metal5)
set yGB [list [expr {$hyB + 0.6}] [expr {$hyB + 2.6}]]    ;# half B's gate strips (metal4, metal5)
# feeders from the pull-downs: GP (left) into half A's left strip, GN (right) into half A's right one
TR4 $tG_A [expr {$xGPd - 0.2}] [expr {$xL + 0.5}]
TR4 $tG_A [expr {$xNe - 0.5}] [expr {$xGNd + 0.2}]
# the crossing (see above)
proc M45 {x0 y0 x1 y1} {
    R m4 $x0 $y0 $x1 $y1
    R m5 $x0 $y0 $x1 $y1
    R via4 [expr {min($x0,$x1) + 0.05}] [expr {min($y0,$y1) + 0.05}] [expr {max($x0,$x1) - 0.05}] [expr {max($y0,$y1) - 0.05}]
}
set xgv0 [expr {$XC - 1.75}]                ;# 20.38: GN's bar
set xgv1 [expr {$XC + 1.75}]                ;# 23.88
set ycB [expr {($hyA + $hyB) / 2.0}]        ;# 73.04, the core's centre (y)
set ygh0 [expr {$ycB - 1.5}]                ;# 71.54: GP's bar
set ygh1 [expr {$ycB + 1.5}]                ;# 74.54
set xgh0 [expr {$XC - 6.5}]                 ;# 15.63: GP's arm, clear of XP's link (x = 19.19)
set xgh1 [expr {$XC - 3.5}]                 ;# 18.63
set xgc0 [expr {$XC - 2.25}]                ;# 19.88: GP's bar keeps its metal4 alone from here
# GN: its strips' run-ons and the bar
M45 $xgv0 [expr {$ygh1 + 0.5}] [expr {$xN + 0.02}] [lindex $yGA 1]
M45 [expr {$xLe - 0.02}] [lindex $yGB 0] $xgv1 [expr {$ygh0 - 0.5}]
R m5 $xgv0 [lindex $yGB 0] $xgv1 [lindex $yGA 1]
# GP: its strips' run-ons, the arms and the bar
M45 [expr {$xLe - 0.02}] [lindex $yGA 0] $xgc0 [lindex $yGA 1]
M45 [expr {2*$XC - $xgc0}] [lindex $yGB 0] [expr {$xN + 0.02}] [lindex $yGB 1]
M45 $xgh0 $ygh0 $xgh1 [lindex $yGA 0]
M45 [expr {2*$XC - $xgh1}] [lindex $yGB 1] [expr {2*$XC - $xgh0}] $ygh1
M45 $xgh0 $ygh0 $xgc0 $ygh1
M45 [expr {2*$XC - $xgc0}] $ygh0 [expr {2*$XC - $xgh0}] $ygh1
R m4 $xgh0 $ygh0 [expr {2*$XC - $xgh0}] $ygh1

# the replica's VBG and RT tracks (metal2 under the crossing; the replica's gate links and source risers,
# metal3, land on them by via2); VBG runs on in metal2 to x = 46.9 and goes up there to metal4 (tVBG4)
# and on to its pull-down, so that little of it lies under GN's lead
set xVB4 46.9                               ;# 0.41 um short of the VTAIL line
R m2 $xR [lindex $tVBG 0] [expr {$xVB4 + 0.15}] [lindex $tVBG 1]
STACK $xVB4 [mid $tVBG] 2 4
R m4 [expr {$xVB4 - 0.15}] [lindex $tVBG4 0] [expr {$xVB4 + 0.15}] [mid $tVBG]
TR4 $tVBG4 [expr {$xVB4 - 0.15}] [expr {$xVBGd + 0.2}]
R m2 [expr {$xR + 0.15 + 2*$PP - 0.4}] [lindex $tRT 0] $xRe [lindex $tRT 1]
# VSS shields (metal4) over the VBG track between GP's arm and its metal4 riser, and the mirror image on
# the left, each tied by a stack to the metal1 bridge between the channel-B ptap stripe and the pair's
# dummy: GN's lead (TopMetal1) passes over the VBG
# track, GP's over nothing, so without them GN would see VBG and GP not
foreach side {1 -1} {
    set xs0 [MX $side [expr {2*$XC - $xgh0 + 0.47}]]
    set xs1 [MX $side [expr {$xVB4 - 0.45}]]
    R m4 $xs0 [expr {[lindex $tVBG 0] - 0.15}] $xs1 [expr {[lindex $tVBG 1] + 0.15}]
    # and a metal5 plate over VBG's rise to metal4 and its run to the pull-down (under GN's lead and pad)
    R m5 [MX $side 46.0] [expr {$ycB - 1.04}] [MX $side 50.5] [expr {[lindex $tVBG 1] + 0.3}]
    R via4 [MX $side 46.05] [expr {[lindex $tVBG 0] - 0.1}] [MX $side 46.4] [expr {[lindex $tVBG 1] + 0.1}]
    set xk [MX $side 43.6]
    STACK $xk [expr {$hyA - 2.64}] 1 4
    R m4 [expr {$xk - 0.15}] [lindex $tVBG 0] [expr {$xk + 0.15}] [expr {$hyA - 2.39}]
}

# ---------------------------------------------------------------- source links (top metals)
# The source sheets' metal5 is the landing of the top metals. Every sheet, SP's and SN's alike (review
# DR-32), carries a TopMetal1 pad (TopVia1 array) under a TopMetal2 sheet (TopVia2 array over the whole
# sheet), and both links are the same stack of TopMetal1 and TopMetal2 (TopVia2 arrays between them).
# The links cross in the middle of channel B in a drawing that maps onto itself under a 180 degree
# rotation about the core's centre (x = 22.13, the middle of channel B); that rotation maps P's two
# sheets onto each other (top left, bottom right) and N's likewise, so each link maps onto itself, and
# the two cross once, at the centre, one over the other:
#   SN: half A's right sheet and half B's left sheet run on (as the sheets' stack) to the centre line
#       and join by a 3.4 um vertical bar in the centre column; over the crossing the bar keeps its
#       TopMetal1 alone (its TopMetal2 stops 2 um either side of SP's bar);
#   SP: an arm (2.5 um, over the end of half A's left sheet, left of GP's arm) down from half A's left
#       sheet to a 4 um bar across the middle of channel B, and its image, an arm up from the bar into
#       half B's right sheet; the bar keeps its TopMetal2 alone between the arms (its TopMetal1 stays in
#       the arms).
# Each link drops one of its two layers over the crossing, SP its TopMetal1 (over 10.3 um) and SN its
# TopMetal2 (over 8 um). SN keeps the lower of the two there because GN's bar, under it, is the one that
# keeps metal5 (the upper gate layer) over the gates' crossing: the two adjacent layers of the stack at
# the centre (metal5 and TopMetal1) then belong to the N side alone, and GP-SP and GN-SN come out within
# 1 fF (with SP keeping TopMetal1 instead, GN-SP stood 2 fF above GP-SN).
# The degeneration transformer faces the bottom edge: SP's lead leaves half B's right sheet (the one
# that the rotation gives SP in half B) down through half B's centre gap, beside the replica column, and
# on over the tail array to SP's landing pad at the bottom edge; SN's is its mirror image about the
# centre line (see "landing pads").
set ySA [list [expr {$hyA + 0.55}] [expr {$hyA + 4.75}]]   ;# half A's source sheets
set ySB [list [expr {$hyB - 4.75}] [expr {$hyB - 0.55}]]   ;# half B's source sheets
# TopVia1 array over a sheet: the via area 0.32 inside TopMetal1 (TopMetal1 encloses the cuts by 0.42)
proc tv1 {x0 x1 yl} {
    R via5 [expr {$x0 + 0.34}] [expr {[lindex $yl 0] + 0.32}] [expr {$x1 - 0.34}] [expr {[lindex $yl 1] - 0.32}]
}
# a stack of TopMetal1 and TopMetal2 with a TopVia2 array over all of it
proc TSTK {x0 y0 x1 y1} {
    R m6 $x0 $y0 $x1 $y1
    R m7 $x0 $y0 $x1 $y1
    R via6 $x0 $y0 $x1 $y1
}
foreach {x0 x1} [list [expr {$xL + 0.02}] [expr {$xLe - 0.02}] [expr {$xN + 0.02}] [expr {$xNe - 0.02}]] {
    foreach yl [list $ySA $ySB] {
        TSTK $x0 [lindex $yl 0] $x1 [lindex $yl 1]
        tv1 $x0 $x1 $yl
    }
}
set xv0 [expr {$XC - 1.7}]          ;# 20.43: SN's bar, 2.01 um from half A's left sheet
set xv1 [expr {$XC + 1.7}]          ;# 23.83
set yh0 [expr {$ycB - 2.0}]         ;# 71.04: SP's bar
set yh1 [expr {$ycB + 2.0}]         ;# 75.04
set xsa1 17.0                        ;# SP's upper arm (2.5 um), under the end of half A's left sheet,
set xsa0 14.5                        ;# left of GP's arm
# SN (its TopMetal1 runs the whole bar; its TopMetal2 stops 2 um either side of SP's bar)
TSTK $xv0 [lindex $ySA 0] [expr {$xN + 0.02}] [lindex $ySA 1]
TSTK [expr {$xLe - 0.02}] [lindex $ySB 0] $xv1 [lindex $ySB 1]
R m6 $xv0 [lindex $ySB 1] $xv1 [lindex $ySA 0]
TSTK $xv0 [lindex $ySB 1] $xv1 [expr {$yh0 - 2.0}]
TSTK $xv0 [expr {$yh1 + 2.0}] $xv1 [lindex $ySA 0]
# SP (its TopMetal2 runs the whole bar; its TopMetal1 stays in the arms)
TSTK $xsa0 $yh0 $xsa1 [lindex $ySA 0]
TSTK [expr {2*$XC - $xsa1}] [lindex $ySB 1] [expr {2*$XC - $xsa0}] $yh1
R m7 $xsa0 $yh0 [expr {2*$XC - $xsa0}] $yh1
# SP's lead down to the bottom edge (SN's, mirrored): from half B's right sheet (2.08 um, 2 um from SN's
# sheet), through the centre gap (TopMetal1 from x = 24.13 to 28.28, TopMetal2 to 27.92: 1.64 and 2 um from
# the drains' TopMetal1 sheet and band, 2 um from SN's lead), then 8 um wide over the tail array
set ySL0 [expr {[lindex $ybB 0] - 2.0}]      ;# 49.69: below half B's drain bands and sheets
set ySL1 [expr {[lindex $ySB 0] - 2.0}]      ;# 61.09
set xSL [list 24.13 27.92 28.28]             ;# the centre gap: inner edge, TopMetal2 and TopMetal1 outer edges
set xSW [list 25.77 33.77]                   ;# over the tail array, 1.64 um clear of the TAIL pad
foreach side {1 -1} {
    TSTK [MX $side [expr {$xN + 0.02}]] $ySL1 [MX $side [lindex $xSL 1]] [lindex $ySB 0]
    TSTK [MX $side [lindex $xSL 0]] [expr {$ySL0 - 2.0}] [MX $side [lindex $xSL 1]] $ySL1
    R m6 [MX $side [lindex $xSL 1]] [expr {$ySL0 - 2.0}] [MX $side [lindex $xSL 2]] $ySL1
    TSTK [MX $side [lindex $xSW 0]] 0.0 [MX $side [lindex $xSW 1]] $ySL0
}

# ---------------------------------------------------------------- links between the halves
# XP, XN and RX each appear in both halves (pair drains and cascode sources, joined locally by the
# pair's drain strap and the risers). The halves carry equal currents, so a link carries almost none:
# 0.3 um metal3 and metal4, in the gaps beside the replica. XP: half A's left drain strap runs on to
# x = 19.19, down in metal3 to half B's far gate bar, across it in metal4 to an empty (odd) track of the
# right segment, down to its drain strap. XN: half A's right drain strap runs on to x = 25.07, down in
# metal3 to half B's cascode source strap, across it in metal4 to the left cascode. RX: straight down in
# metal5 from drain strap to drain strap.
set xXP 19.19
set xXN 25.07
set xXPl [expr {$xN + 0.15 + 5*$PP}]       ;# 28.01: a gate-link track of B's right segment, free there
set yA [expr {$hyA + 5.59}]                ;# half A's pair drain straps
set yCc [expr {$hyB - 5.59}]               ;# half B's pair drain straps
set yCx [expr {$hyB - 7.06}]               ;# over half B's far gate bar
set yCs [expr {$hyB - $yC - 1.4}]          ;# half B's cascode source strap
set xCLs [expr {$cL + 0.15 + 15*$PP}]      ;# 13.70, an empty (odd) track of the left cascode
R m2 [expr {$xLe - 0.1}] [expr {$yA - 0.4}] [expr {$xXP + 0.15}] [expr {$yA + 0.4}]
R m2 [expr {$xXN - 0.15}] [expr {$yA - 0.4}] [expr {$xN + 0.1}] [expr {$yA + 0.4}]
STACK $xXP $yA 2 3
STACK $xXN $yA 2 3
STACK $xRX $yA 2 3
VW 3 $xXP $yCx $yA 0.3
VW 3 $xXN $yCs $yA 0.3
VW 3 $xRX $yCc $yA 0.3
STACK $xXP $yCx 3 4
STACK $xRX $yCc 2 3
STACK $xXPl $yCc 2 4
R m4 $xXP [expr {$yCx - 0.15}] $xXPl [expr {$yCx + 0.15}]
VW 4 $xXPl $yCc $yCx 0.3
STACK $xXN $yCs 3 4
STACK $xCLs $yCs 2 4
R m4 $xCLs [expr {$yCs - 0.15}] $xXN [expr {$yCs + 0.15}]
# ENB (metal2) across channel B from the inverter (left) to the four pull-down gates
R m2 [expr {$xMPD1 + 0.2}] [lindex $yENB 0] [expr {$xMPD2 + 0.45}] [lindex $yENB 1]

# ---------------------------------------------------------------- pull-downs and EN inverter
# Left end: MPD1 (GP), MI2 and MI1 (the inverter, MI1 in its own n-well with its tap); right end:
# MPD4 (VTAIL), MPD3 (VBG), MPD2 (GN). MPD1 and MPD2 mirror each other, so GP and GN carry the same
# off-state drain junction (about 2 fF) and the same stub. Sources on metal2 rails to the ring; gates
# to ENB (metal2) below the row; drains up or down in metal3 to their buses.
DEV mpd1 sg13_lv_nmos $xMPD1 $yb w 1 l 0.13 nf 1 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
DEV mi2 sg13_lv_nmos -6.6 $yb w 0.5 l 0.13 nf 1 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
DEV mi1 sg13_lv_pmos -5.2 $yb w 1 l 0.13 nf 1 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
DEV mpd4 sg13_lv_nmos $xMPD4 $yb w 1 l 0.13 nf 1 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
DEV mpd3 sg13_lv_nmos $xMPD3 $yb w 1 l 0.13 nf 1 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
DEV mpd2 sg13_lv_nmos $xMPD2 $yb w 1 l 0.13 nf 1 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
set yV [expr {$yb + 0.87}]       ;# via height on a 1 um device's stripes
set yV2 [expr {$yb + 0.62}]      ;# on MI2's 0.5 um stripes
set yVSS [list [expr {$yb + 2.4}] [expr {$yb + 2.7}]]
set yVDD [list [expr {$yb + 3.0}] [expr {$yb + 3.3}]]
set yE [lindex $yENB 1]
# gate of a pull-down (x0 = its left edge): bottom contact down to ENB
proc pd_gate {x0} {
    set xg [expr {$x0 + 0.405}]
    R m1 [expr {$xg - 0.13}] [expr {$::yb - 0.35}] [expr {$xg + 0.13}] [expr {$::yb + 0.23}]
    V via1 $xg [expr {$::yb - 0.15}]
    R m2 [expr {$xg - 0.15}] [lindex $::yENB 0] [expr {$xg + 0.15}] [expr {$::yb - 0.05}]
}
# source of a pull-down (stripe at xs) up to the VSS rail
proc pd_src {xs ys} {
    V via1 $xs $ys
    R m2 [expr {$xs - 0.15}] [expr {$ys - 0.15}] [expr {$xs + 0.15}] [lindex $::yVSS 1]
}
foreach x0 [list $xMPD1 $xMPD2 $xMPD3 $xMPD4] {
    pd_gate $x0
    # the unused top contact's metal1 grown to the minimum area (0.09 um2)
    set xg [expr {$x0 + 0.405}]
    R m1 [expr {$xg - 0.13}] [expr {$yb + 1.51}] [expr {$xg + 0.13}] [expr {$yb + 1.9}]
}
# the inverter's unused bottom gate contacts, likewise
R m1 -6.325 [expr {$yb - 0.16}] -6.065 [expr {$yb + 0.23}]
R m1 -4.615 [expr {$yb - 0.16}] -4.355 [expr {$yb + 0.23}]
pd_src [expr {$xMPD1 + 0.15}] $yV
pd_src -6.45 $yV2
pd_src [expr {$xMPD2 + 0.66}] $yV
pd_src [expr {$xMPD3 + 0.66}] $yV
pd_src [expr {$xMPD4 + 0.66}] $yV
R m2 [expr {$xRing0 + 0.5}] [lindex $yVSS 0] -6.3 [lindex $yVSS 1]
R m2 [expr {$xMPD4 + 0.51}] [lindex $yVSS 0] [expr {$xRing1 - 0.5}] [lindex $yVSS 1]
# drains: GP and GN up to t1, VBG down to t3, VTAIL across to its line (metal3 at xVT)
STACK $xGPd $yV 1 3
VW 3 $xGPd [expr {$yV - 0.25}] [lindex $tG_A 1]
V via3 $xGPd [mid $tG_A]
STACK $xGNd $yV 1 3
VW 3 $xGNd [expr {$yV - 0.25}] [lindex $tG_A 1]
V via3 $xGNd [mid $tG_A]
STACK $xVBGd $yV 1 3
VW 3 $xVBGd [lindex $tVBG4 0] [expr {$yV + 0.25}]
V via3 $xVBGd [mid $tVBG4]
STACK $xVTd $yV 1 3
R m3 [expr {$xVT - 0.2}] [expr {$yV - 0.15}] $xVTd [expr {$yV + 0.15}]
# inverter: EN on metal1 over both top gate contacts; drains (ENB) down to the ENB line;
# MI1's source and n-well tap up to the VDD rail, which the VDD line (metal3, from vcg_block) feeds
R m1 -6.325 [expr {$yb + 1.01}] -6.065 [expr {$yb + 2.1}]
R m1 -4.615 [expr {$yb + 1.51}] -4.355 [expr {$yb + 2.1}]
R m1 -6.325 [expr {$yb + 1.85}] -4.355 [expr {$yb + 2.1}]
V via1 -5.94 $yV2
R m2 -6.09 $yE -5.79 [expr {$yV2 + 0.15}]
V via1 -4.74 $yV
R m2 -4.89 $yE -4.59 [expr {$yV + 0.15}]
R m2 -6.09 [lindex $yENB 0] -4.59 $yE
R nwell -5.2 [expr {$yb + 0.06}] -2.7 [expr {$yb + 1.68}]
R nsd -3.55 [expr {$yb + 0.5}] -3.05 [expr {$yb + 1.0}]
R nsc -3.45 [expr {$yb + 0.6}] -3.15 [expr {$yb + 0.9}]
R m1 -3.5 [expr {$yb + 0.55}] -3.1 [expr {$yb + 0.95}]
V via1 -4.23 $yV
R m2 -4.38 [expr {$yV - 0.15}] -4.08 [lindex $yVDD 1]
V via1 -3.3 [expr {$yb + 0.75}]
R m2 -3.45 [expr {$yb + 0.6}] -3.15 [lindex $yVDD 1]
R m2 -4.38 [lindex $yVDD 0] [expr {$xVDD + 0.2}] [lindex $yVDD 1]
V via2 $xVDD [mid $yVDD]

# ---------------------------------------------------------------- tail array
# 6 rows of 24 fingers (6 units of 20u/1u, 4 fingers of 5u); stripes k even VSS, k odd drains. The
# replica tail is the 2 x 2 block of units at the centre (rows 2, 3; units 2, 3): its centroid is the
# core tail's. All gates are VTAIL and all sources VSS, so a row is one diffusion; neighbouring rows
# share one gate bar. A dummy of 2 fingers (everything on VSS) closes each row.
set TW [expr {0.3 + 24*$TP}]                  ;# 33.42
set xT0 [expr {$XC - $TW/2.0}]                ;# 5.42
set xTD0 [expr {$xT0 - 0.5 - (0.3 + 2*$TP)}]  ;# 1.86
set xTD1 [expr {$xT0 + $TW + 0.5}]            ;# 39.34
proc yt {r} { return [expr {$::YT + $::TR * $r + $::TS * (($r >= 2) + ($r >= 4))}] }
# rows followed by a ptap stripe (their top gate bars stand alone, as do the next rows' bottom ones)
proc tstripe {r} { return [expr {$r == 1 || $r == 3}] }
proc xt {k} { return [expr {$::xT0 + 0.15 + $k * $::TP}] }
set yTL [list [expr {40.3 + 2*$TS}] [expr {41.1 + 2*$TS}]]    ;# TAIL line (metal4), channel D
set yVTL [list [expr {41.5 + 2*$TS}] [expr {42.3 + 2*$TS}]]   ;# VTAIL line (metal4), channel D
for {set r 0} {$r < $NTR} {incr r} {
    set y0 [yt $r]
    DEV tail$r sg13_lv_nmos $xT0 $y0 w 5 l 1 nf 24 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
    foreach {dn dx} [list tdl$r $xTD0 tdr$r $xTD1] {
        DEV $dn sg13_lv_nmos $dx $y0 w 5 l 1 nf 2 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
        R m1 $dx [expr {$y0 + 0.07}] [expr {$dx + 0.3 + 2*$TP}] [expr {$y0 + 5.67}]
        V via1 [expr {$dx + 0.15 + $TP}] [expr {$y0 + 1.0}] 0.2 0.61
    }
    # straps: VSS (to the ring on both sides), TAIL, and RT over the replica units
    R m2 [expr {$xRing0 + 0.5}] [expr {$y0 + 0.6}] [expr {$xRing1 - 0.5}] [expr {$y0 + 1.4}]
    R m2 [expr {$xT0 + 0.02}] [expr {$y0 + 3.44}] [expr {$xT0 + $TW - 0.02}] [expr {$y0 + 4.24}]
    set rep [expr {$r == 2 || $r == 3}]
    if {$rep} {
        R m2 [expr {[xt 8] + 0.2}] [expr {$y0 + 2.02}] [expr {[xt 16] - 0.2}] [expr {$y0 + 2.82}]
    }
    for {set k 0} {$k <= 24} {incr k} {
        set x [xt $k]
        if {$k % 2 == 0} {
            V via1 $x [expr {$y0 + 1.0}] 0.2 0.61
        } elseif {$rep && $k > 8 && $k < 16} {
            V via1 $x [expr {$y0 + 2.42}] 0.2 0.61
        } else {
            # a core drain stripe (TAIL): metal2 column, via1 and via2 columns (eight cuts each)
            V via1 $x [expr {$y0 + 3.84}] 0.2 0.61
            R m2 [expr {$x - 0.15}] [expr {$y0 + 1.61}] [expr {$x + 0.15}] [expr {$y0 + 5.3}]
            R via1 [expr {$x - 0.1}] [expr {$y0 + 1.71}] [expr {$x + 0.1}] [expr {$y0 + 5.2}]
            R via2 [expr {$x - 0.1}] [expr {$y0 + 1.71}] [expr {$x + 0.1}] [expr {$y0 + 5.2}]
        }
    }
    # gate bars: the bottom one of row 0 and the top one of row 5 widened outwards, the others merged
    set bx0 [expr {$xT0 + 0.15}]
    set bx1 [expr {$xT0 + 0.15 + 24*$TP}]
    if {$r == 0 || [tstripe [expr {$r - 1}]]} { R m1 $bx0 [expr {$y0 - 0.37}] $bx1 [expr {$y0 + 0.23}] }
    if {$r < $NTR - 1 && ![tstripe $r]} {
        R m1 $bx0 [expr {$y0 + 5.51}] $bx1 [expr {$y0 + 6.37}]
    } else {
        R m1 $bx0 [expr {$y0 + 5.51}] $bx1 [expr {$y0 + 6.11}]
    }
}
# metal3 in the tail: gate links on k = 2 mod 4 (every bar, up to VTAIL); RT risers on the replica units
# (rows 2, 3, k = 9 and 13); TAIL's plates between the gate links (below)
for {set u 0} {$u < 6} {incr u} {
    set x [xt [expr {4*$u + 2}]]
    for {set r 0} {$r < $NTR} {incr r} {
        if {$r == 0 || [tstripe [expr {$r - 1}]]} { STACK $x [expr {[yt $r] - 0.07}] 1 3 }
        if {$r < $NTR - 1 && ![tstripe $r]} {
            STACK $x [expr {[yt $r] + 5.94}] 1 3
        } else {
            STACK $x [expr {[yt $r] + 5.81}] 1 3
        }
    }
    VW 3 $x [expr {[yt 0] - 0.32}] [lindex $yVTL 1]
    V via3 $x [mid $yVTL]
    set x [xt [expr {4*$u + 1}]]
    if {$u == 2 || $u == 3} {
        V via2 $x [expr {[yt 2] + 2.42}] 0.2 0.61
        V via2 $x [expr {[yt 3] + 2.42}] 0.2 0.61
        VW 3 $x [expr {[yt 2] + 2.02}] [expr {[yt 3] + 2.82}]
    }
}
# TAIL (review DR-36: the drop and the current a cut carries). Every core drain stripe has its metal2
# column with via1 and via2 columns (row loop above); over each row, metal3 plates between the gate links
# (0.5 um from them; beside the first and the last link one over k = 1 and one over k = 23), each with a
# via3 array, and in rows 2 and 3 none over the replica units (the plates beside them stop 0.24 um from
# the RT risers, k = 9, and as far from the replica's k = 15, mirrored); a metal4 plane over the whole
# array, up to 0.5 um short of channel D, where a neck over units 0 and 1 joins it to the TAIL line (the
# port). From row 2 up the plane is split over k = 14's gate link (no metal wider than 30 um without
# slits), and it keeps 0.24 um from the RT spine's landing; the TAIL line stops over unit 1, so that
# the plane's wide part stays 1.7 um from the VTAIL line (M4.f asks 0.6 um of metal wider than 10 um).
proc E {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    erase $layer
}
for {set r 0} {$r < $NTR} {incr r} {
    set y0 [yt $r]
    set plates [list [expr {[xt 1] - 0.5}] [expr {[xt 2] - 0.65}] [expr {[xt 22] + 0.65}] [expr {[xt 23] + 0.5}]]
    for {set j 0} {$j < 5} {incr j} {
        set p0 [expr {[xt [expr {4*$j + 2}]] + 0.65}]
        set p1 [expr {[xt [expr {4*$j + 6}]] - 0.65}]
        if {$r == 2 || $r == 3} {
            if {$j == 1} { set p1 [expr {[xt 9] - 0.39}] }
            if {$j == 2} { continue }
            if {$j == 3} { set p0 [expr {[xt 15] + 0.39}] }
        }
        lappend plates $p0 $p1
    }
    foreach {p0 p1} $plates {
        R m3 $p0 [expr {$y0 + 1.61}] $p1 [expr {$y0 + 5.3}]
        R via3 [expr {$p0 + 0.05}] [expr {$y0 + 1.66}] [expr {$p1 - 0.05}] [expr {$y0 + 5.25}]
    }
}
set yTP [expr {[lindex $yTL 0] - 0.5}]
R m4 [expr {[xt 0] - 0.13}] [expr {[yt 0] + 1.61}] [expr {[xt 24] + 0.13}] $yTP
E m4 [expr {[xt 14] - 0.3}] [yt 2] [expr {[xt 14] + 0.3}] $yTP
R m4 [expr {[xt 0] - 0.13}] $yTP [expr {[xt 4] - 0.3}] [lindex $yTL 0]
E m4 [expr {$xRT - 0.39}] [expr {[yt 3] + 1.93}] [expr {$xRT + 0.39}] [expr {[yt 3] + 2.91}]
# RT spine lands on the replica tail's RT riser (k = 13, beside it: the metal3 pads merge), and rises in
# metal5 to half B's replica pair, where it drops onto that pair's k = 6 source riser (metal3), which goes
# on up to the RT track
STACK $xRT [expr {[yt 3] + 2.42}] 3 5
VW 5 $xRT [expr {[yt 3] + 2.42}] [expr {$hyB - 1.09}] 0.4
STACK $xRT [expr {$hyB - 1.34}] 3 5
# channel D: the TAIL line (metal4, drawn above with the plane) and the VTAIL line (metal4), which runs
# on to the right side's metal3 line
R m4 [expr {[xt 0] - 0.13}] [lindex $yTL 0] [expr {[xt 4] - 0.3}] [lindex $yTL 1]
R m4 [expr {[xt 2] - 0.2}] [lindex $yVTL 0] [expr {$xVT + 0.2}] [lindex $yVTL 1]
V via3 $xVT [mid $yVTL]
VW 3 $xVT [lindex $yVTL 0] [expr {$yV + 0.15}] 0.4

# ---------------------------------------------------------------- substrate ties (VSS)
# A ptap ring around the core (1 um), and 0.6 um ptap stripes from ring side to ring side: across channel
# D (under the TAIL line), outboard of each half's cascode row (0.34 um from its far gate bar), and in the
# tail array after rows 1 and 3; in channel B a 0.6 um stripe beside each half's pair row (0.3 um from its
# gate strip), over the pair row's width, its metal1 bridged to the pair's dummies (which go to the ring).
# With the cascode row abutted to the pair row (review DR-33) no stripe lies between them: each half's
# two rows lie between its channel-B stripe and its outboard stripe, 16.2 um apart, and none of their
# active is more than about 9.3 um from a tie. The ring carries metal1 and metal2 (via1 along it), for the
# dummies and the VSS straps; the stripes carry metal1.
proc ptap_rect {x1 y1 x2 y2} {
    R psd $x1 $y1 $x2 $y2
    R m1 $x1 $y1 $x2 $y2
    R psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
ptap_rect $xRing0 $yRing0 $xRing1 [expr {$yRing0 + $RW}]
ptap_rect $xRing0 [expr {$yRingT - $RW}] $xRing1 $yRingT
ptap_rect $xRing0 [expr {$yRing0 + $RW - 0.3}] [expr {$xRing0 + $RW}] [expr {$yRingT - $RW + 0.3}]
ptap_rect [expr {$xRing1 - $RW}] [expr {$yRing0 + $RW - 0.3}] $xRing1 [expr {$yRingT - $RW + 0.3}]
ptap_rect [expr {$xRing0 + $RW - 0.3}] [lindex $yTL 0] [expr {$xRing1 - $RW + 0.3}] [expr {[lindex $yTL 0] + 1.0}]
set xt0 [expr {$xRing0 + $RW - 0.3}]
set xt1 [expr {$xRing1 - $RW + 0.3}]
ptap_rect $xt0 [expr {$hyA + $yC + 7.7}] $xt1 [expr {$hyA + $yC + 8.3}]
ptap_rect $xt0 [expr {$hyB - $yC - 8.3}] $xt1 [expr {$hyB - $yC - 7.7}]
set xd1 [expr {$xDR + 0.3 + 2*$PP}]
ptap_rect $xDL [expr {$hyA - 3.5}] $xd1 [expr {$hyA - 2.9}]
ptap_rect $xDL [expr {$hyB + 2.9}] $xd1 [expr {$hyB + 3.5}]
foreach {xb0 xb1} [list $xDL [expr {$xDL + 0.3 + 2*$PP}] $xDR $xd1] {
    R m1 $xb0 [expr {$hyA - 2.9}] $xb1 [expr {$hyA + 0.07}]
    R m1 $xb0 [expr {$hyB - 0.07}] $xb1 [expr {$hyB + 2.9}]
}
foreach r {1 3} { ptap_rect $xt0 [expr {[yt $r] + 6.45}] $xt1 [expr {[yt $r] + 7.05}] }
foreach xr [list [expr {$xRing0 + $RW/2.0}] [expr {$xRing1 - $RW/2.0}]] {
    R m2 [expr {$xr - 0.5}] [expr {$yRing0 + 0.2}] [expr {$xr + 0.5}] [expr {$yRingT - 0.2}]
    R via1 [expr {$xr - 0.1}] [expr {$yRing0 + 0.3}] [expr {$xr + 0.1}] [expr {$yRingT - 0.3}]
}

# ---------------------------------------------------------------- cascode gate switches and MIM (VCG)
# The cascodes' and the replica cascode's gates sit on VCG: MS1 (PMOS 20u/0.13u, 8 fingers of 2.5u) ties
# it to VDD while EN is high, MS2 (NMOS 1u/0.13u) to VSS while EN is low; both gates on ENB. They sit at
# the left end of channel B under the ENB line: MS2 0.8 um from the ring's ties, MS1 in an n-well of its
# own with its tap on VDD. Drains (metal2 strap) to the VCG line (metal3 at xVCG, which joins both
# halves' cascode gate buses); MS1's sources and tap (metal2 strap) to the VDD line (metal3 at xVDD),
# which goes on up to the EN inverter's VDD rail and the VDD port. CVCG, two MIMs of 30 x 30 um (2.7 pF)
# from VCG to VSS, stands 4.5 um above the top ring (so that DN's far band, the upper of half A's two,
# sees no more of their top plates' edge than DP's near band does of anything: DN-VSS and DP-VSS within
# 1 fF), under the drain leads: their bottom plates (metal5, joined in the centre column) take VCG from
# half A's bus by a metal4 feeder up the centre line, their top plates (TopMetal1) go down to the ring at
# both ends.
proc vcg_block {} {
    set ys [expr {$::hyB + 1.06}]   ;# lower edge of both switches
    set yE [lindex $::yENB 1]
    # MS2: source stripe (xs2 + 0.15) to the ring's metal2, drain stripe (xs2 + 0.66) up to the VCG strap;
    # gate from its top contact up to the ENB line in metal1, the unused bottom contact grown to 0.1 um2
    set xs2 -8.3
    DEV ms2 sg13_lv_nmos $xs2 $ys w 1 l 0.13 nf 1 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
    set yv [expr {$ys + 0.87}]
    set xg [expr {$xs2 + 0.405}]
    R m1 [expr {$xg - 0.13}] [expr {$ys + 1.51}] [expr {$xg + 0.13}] $yE
    V via1 $xg [mid $::yENB]
    R m1 [expr {$xg - 0.13}] [expr {$ys - 0.16}] [expr {$xg + 0.13}] [expr {$ys + 0.23}]
    V via1 [expr {$xs2 + 0.15}] $yv
    R m2 [expr {$::xRing0 + 0.5}] [expr {$yv - 0.15}] [expr {$xs2 + 0.3}] [expr {$yv + 0.15}]
    V via1 [expr {$xs2 + 0.66}] $yv
    # MS1: stripe k at xp + 0.46 + k * 0.51 (the generator's n-well is 0.31 um outside the active);
    # sources (k even) on the VDD strap (yS), drains (k odd) on the VCG strap (yD)
    set xp -7.1
    DEV ms1 sg13_lv_pmos $xp $ys w 2.5 l 0.13 nf 8 topc 1 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
    set yS [expr {$ys + 0.9}]
    set yD [expr {$ys + 2.35}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$xp + 0.46 + $k * 0.51}]
        V via1 $x [expr {$k % 2 == 0 ? $yS : $yD}] 0.2 0.61
    }
    # gates: the top gate bar up to the ENB line in metal1
    R m1 -4.73 [expr {$ys + 3.01}] -4.47 $yE
    V via1 -4.6 [mid $::yENB]
    # n-well on to the tap (n+, VDD) right of the active
    set xtap -1.65
    R nwell $xp [expr {$ys + 0.06}] [expr {$xtap + 0.65}] [expr {$ys + 3.18}]
    R nsd [expr {$xtap - 0.25}] [expr {$yS - 0.25}] [expr {$xtap + 0.25}] [expr {$yS + 0.25}]
    R nsc [expr {$xtap - 0.15}] [expr {$yS - 0.15}] [expr {$xtap + 0.15}] [expr {$yS + 0.15}]
    R m1 [expr {$xtap - 0.2}] [expr {$yS - 0.2}] [expr {$xtap + 0.2}] [expr {$yS + 0.2}]
    V via1 $xtap $yS
    # straps (metal2): VDD over the sources to the tap, VCG over the drains from MS2's drain
    R m2 [expr {$xp + 0.31}] [expr {$yS - 0.2}] [expr {$xtap + 0.15}] [expr {$yS + 0.2}]
    R m2 [expr {$xs2 + 0.51}] [expr {$yD - 0.2}] [expr {$xp + 0.46 + 7 * 0.51 + 0.15}] [expr {$yD + 0.2}]
    R m2 [expr {$xs2 + 0.51}] [expr {$yv - 0.15}] [expr {$xs2 + 0.81}] [expr {$yD + 0.2}]
    # the VCG line takes the drains; the VDD line runs from the sources up past the inverter's VDD rail
    # to the port (label at hyA + 3)
    V via2 $::xVCG $yD 0.2 0.2
    V via2 $::xVDD $yS 0.2 0.2
    VW 3 $::xVDD [expr {$yS - 0.15}] [expr {$::hyA + 3.3}] 0.4
    # CVCG: two MIMs (the kit's generator, 30 x 30 um each), centred on the core's centre line, 4.5 um
    # above the top ring; the bottom plates (metal5, 31.2 um) joined across their 0.6 um gap
    set ym $::yMIM
    set xm0 [expr {$::XC - 0.3 - 31.2}]
    set xm1 [expr {$::XC + 0.3}]
    foreach {name x} [list cvcg1 $xm0 cvcg2 $xm1] {
        box values [g $x]um [g $ym]um [g $x]um [g $ym]um
        magic::gencell sg13g2::cap_cmim $name w 30 l 30 nx 1 ny 1
        select clear
    }
    R m5 [expr {$::XC - 0.4}] $ym [expr {$::XC + 0.4}] [expr {$ym + 31.2}]
    # VCG feeder (metal4, 1 um) from half A's cascode gate bus (o0) up the centre line into the joined
    # bottom plates: a via4 array in the gap (0.5 um from either MIM), and a row of via4 along a 16 um
    # metal4 bar under the plates' bottom edge (in their 0.6 um margin outside the MIM), 38 cuts
    R m4 [expr {$::XC - 0.5}] [expr {$::hyA + [lindex $::o0 0]}] [expr {$::XC + 0.5}] [expr {$ym + 1.3}]
    R via4 [expr {$::XC - 0.3}] [expr {$ym + 0.15}] [expr {$::XC + 0.3}] [expr {$ym + 1.15}]
    R m4 [expr {$::XC - 8.0}] $ym [expr {$::XC + 8.0}] [expr {$ym + 0.5}]
    R via4 [expr {$::XC - 7.9}] [expr {$ym + 0.1}] [expr {$::XC + 7.9}] [expr {$ym + 0.4}]
    # VSS: each top plate's TopMetal1 down by a 1.64 um tab to a metal5 pad over the top ring (0.5 um
    # under the bottom plates; TopVia1 cuts need a 0.8 um via area), two stacks down to the ring's metal1; at x = -5 and its mirror
    foreach xv [list -5.0 [expr {2*$::XC + 5.0}]] {
        set yr [expr {$::yRingT - $::RW / 2.0}]
        R m5 [expr {$xv - 0.8}] [expr {$yr - 0.5}] [expr {$xv + 0.8}] [expr {$yr + 0.5}]
        R m6 [expr {$xv - 0.82}] [expr {$yr - 0.75}] [expr {$xv + 0.82}] [expr {$ym + 1.2}]
        R via5 [expr {$xv - 0.4}] [expr {$yr - 0.4}] [expr {$xv + 0.4}] [expr {$yr + 0.4}]
        STACK [expr {$xv - 0.4}] $yr 1 5
        STACK [expr {$xv + 0.4}] $yr 1 5
    }
}
vcg_block

# ---------------------------------------------------------------- landing pads
# The RF ports stand on landing pads at the core's edge (review DR-34), each facing the coil whose lead
# lands on it (architecture, "Blocks and ports"), P and N mirror images about the centre line, with no
# metal of another net over them, and the pad's via stack down to its bus drawn as arrays:
#   GP, GN (the gate coils, left and right): TopMetal1 pads, 5 x 6.15 um, at the left and right edges
#     beside half A's gate strips. A gate coil's core-side end is its inner turn, which leaves the spiral
#     on the TopMetal1 underpass (the outer turn, TopMetal2, goes to the DC block of rf_input); TopMetal1
#     also passes under the drain spines (TopMetal2) on its way in. A TopMetal1 lead (6.15 um) runs from
#     the pad under the spine to half A's strip and on over it, to 1.64 um short of SP's arm; the strip's
#     metal5 is widened down to the lead's lower edge, its metal4 and metal5 down to 0.25 um from the VBG
#     shield (via4 array), and a TopVia1 array (six rows) joins lead and strip. GP's path to half B's
#     strip is the gates' crossover (see "channel B").
#   SP, SN (the degeneration transformer's two ends, below): TopMetal2 pads, 8 x 6 um, at the bottom
#     edge, the ends of the source leads (see "source links"); the transformer's winding is TopMetal2.
#   TAIL (its centre tap): a TopMetal1 pad, 4 x 8 um, at the bottom edge on the centre line, between SP's
#     and SN's; a centre tap leaves a centre-tapped winding on its far side and comes back to the core
#     under the winding, on the TopMetal1 underpass. The pad runs on up the centre line as a TopMetal1
#     strip over a metal5 plate on TAIL's metal4 plane, with TopVia1 and via4 arrays over all of it.
#   DP, DN (the load transformer's two ends, above): TopMetal2 pads, 8.8 x 6 um, at the top edge, the
#     ends of the drain spines' leads (see "drain links").
set gpad [list -10.0 [expr {$ycB - 2.04}] -5.0 [expr {$ycB + 4.11}]]   ;# GP's pad: x0 y0 x1 y1
set yGL [list [expr {$ycB - 2.04}] [lindex $gpad 3]]                   ;# GP's lead: 71.0 to 77.15
                                                                       ;# (clear of the VBG track)
set xGL1 [expr {$xsa0 - 1.64}]                                          ;# 12.78
foreach side {1 -1} {
    R m6 [MX $side [lindex $gpad 0]] [lindex $gpad 1] [MX $side [lindex $gpad 2]] [lindex $gpad 3]
    R m6 [MX $side [lindex $gpad 2]] [lindex $yGL 0] [MX $side $xGL1] [lindex $yGL 1]
    R m5 [MX $side [expr {$xL + 0.02}]] [expr {[lindex $yGL 0] + 0.1}] [MX $side $xGL1] [lindex $yGA 1]
    M45 [MX $side [expr {$xL + 0.02}]] [expr {[lindex $tVBG 1] + 0.4}] [MX $side [expr {$xgh0 - 0.5}]] [lindex $yGA 0]
    R via5 [MX $side [expr {$xL + 0.36}]] [expr {[lindex $yGL 0] + 0.32}] [MX $side [expr {$xGL1 - 0.34}]] \
        [expr {[lindex $yGL 1] - 0.32}]
}
# TAIL: pad, and a TopMetal1 strip over a metal5 plate on the centre line from the plane's lower edge to
# 0.8 um short of the RT spine's landing (tail row 3), between the source leads, with a TopVia1 array and
# a via4 array over all of it (2.4 mA through one pad: the arrays keep a cut's share small, review DR-36)
set tpad [list [expr {$XC - 2.0}] 0.0 [expr {$XC + 2.0}] 8.0]
set yTT [expr {[yt 3] + 2.42 - 0.25 - 0.8}]
R m6 {*}$tpad
R m6 [lindex $tpad 0] 0.0 [lindex $tpad 2] $yTT
R m5 [lindex $tpad 0] [expr {[yt 0] + 1.61}] [lindex $tpad 2] $yTT
R via4 [expr {[lindex $tpad 0] + 0.1}] [expr {[yt 0] + 1.71}] [expr {[lindex $tpad 2] - 0.1}] [expr {$yTT - 0.1}]
R via5 [expr {[lindex $tpad 0] + 0.34}] [expr {[yt 0] + 1.93}] [expr {[lindex $tpad 2] - 0.34}] [expr {$yTT - 0.32}]
set spad [list 25.77 0.0 33.77 6.0]                                    ;# SP's pad (SN's mirrored)
set dpad [list $xDP0 [expr {$yTop - 6.0}] $xDPt1 $yTop]                 ;# DP's pad (DN's mirrored)
foreach side {1 -1} {
    R m7 [MX $side [lindex $spad 0]] [lindex $spad 1] [MX $side [lindex $spad 2]] [lindex $spad 3]
    R m7 [MX $side [lindex $dpad 0]] [lindex $dpad 1] [MX $side [lindex $dpad 2]] [lindex $dpad 3]
}
proc cx {l} { return [expr {([lindex $l 0] + [lindex $l 2]) / 2.0}] }
proc cy {l} { return [expr {([lindex $l 1] + [lindex $l 3]) / 2.0}] }

# ---------------------------------------------------------------- labels
# Ports in the schematic's order, on metal in the top cell; and the inner nets XP, XN, RX, RT. The RF
# ports' labels cover their whole landing pads (a pin shape each).
proc mirror_rect {r} { lassign $r x0 y0 x1 y1; return [list [expr {2*$::XC - $x1}] $y0 [expr {2*$::XC - $x0}] $y1] }
set padrect [dict create GP $gpad GN [mirror_rect $gpad] SP $spad SN [mirror_rect $spad] TAIL $tpad \
    DP $dpad DN [mirror_rect $dpad]]
set n 0
foreach {name layer x y} [list \
    GP   m6 [cx $gpad] [cy $gpad] \
    GN   m6 [expr {2*$XC - [cx $gpad]}] [cy $gpad] \
    SP   m7 [cx $spad] [cy $spad] \
    SN   m7 [expr {2*$XC - [cx $spad]}] [cy $spad] \
    TAIL m6 [cx $tpad] [cy $tpad] \
    DP   m7 [cx $dpad] [cy $dpad] \
    DN   m7 [expr {2*$XC - [cx $dpad]}] [cy $dpad] \
    VBG  m4 [expr {$xVBGd - 1.0}] [mid $tVBG4] \
    VTAIL m4 [expr {$xVT - 1.0}] [mid $yVTL] \
    REP  m3 $xREP [expr {$hyA + 3.0}] \
    EN   m1 -5.2 [expr {$yb + 1.975}] \
    VDD  m3 $xVDD [expr {$hyA + 3.0}] \
    VSS  m2 [expr {$xRing0 + $RW/2.0}] [expr {$hyB - 3.0}]] {
    incr n
    label_at $name $layer $x $y $n [expr {[dict exists $padrect $name] ? [dict get $padrect $name] : {}}]
}
label_at XP m2 [expr {$xL + 1.0}] [expr {$hyA + 5.59}]
label_at XN m2 [expr {$xNe - 1.0}] [expr {$hyA + 5.59}]
label_at RX m2 [expr {$xR + 0.5}] [expr {$hyA + 5.59}]
label_at RT m2 [expr {$xR + 1.0}] [mid $tRT]
label_at VCG m3 $xVCG [expr {$hyA + 3.0}]

# ---------------------------------------------------------------- output
# (DRC and LVS are signoff's: the kit's KLayout deck and netgen, on this GDS)
select top cell
puts "lna_core: [box values] (um)"
gds write $out_dir/lna_core.gds
puts "lna_core: wrote $out_dir/lna_core.gds"
quit -noprompt
