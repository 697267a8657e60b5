# Magic Tcl layout of the OTA and its CMFB from the kit's device generators: writes build/layout/ota and cmfb (.mag, .gds).
# Run from the repository root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl

# ---- sizes (cells/ota.spice, cells/cmfb.spice): name type W L fingers, then the nets D G S B ----
# W and L are the schematic's; fingers is the schematic's ng, so finger widths match the simulation.
# Capacitors: name cap_cmim W L - top bottom - -. Resistors: name rppd W L - r1 r2 bulk -.
set ota_devices {
    XMP0  pmos 72  0.5  16 tail  vbp  vdd   vdd
    XMP1  pmos 64  0.5  8  fn    inp  tail  vdd
    XMP2  pmos 64  0.5  8  fp    inn  tail  vdd
    XMPT  pmos 32  0.5  16 ctail vbp  vdd   vdd
    XMPC  pmos 32  0.5  16 vss   cmc  ctail vdd
    XMPCN pmos 16  0.5  8  fn    vbn  ctail vdd
    XMPCP pmos 16  0.5  8  fp    vbn  ctail vdd
    XMN3  nmos 90.08 2   16 fn    vbn  vss   vss
    XMN4  nmos 90.08 2   16 fp    vbn  vss   vss
    XMN5  nmos 24  1    8  x1n   vcn  fn    vss
    XMN6  nmos 24  1    8  x1p   vcn  fp    vss
    XMP7  pmos 32  0.5  8  x1n   vcp  an    vdd
    XMP8  pmos 32  0.5  8  x1p   vcp  ap    vdd
    XMP9  pmos 32  0.5  8  an    vbp  vdd   vdd
    XMP10 pmos 32  0.5  8  ap    vbp  vdd   vdd
    XMN11 nmos 7.5 0.35 2  outp  x1n  vss   vss
    XMN12 nmos 7.5 0.35 2  outn  x1p  vss   vss
    XMP13 pmos 108 0.5  18 outp  vbp  vdd   vdd
    XMP14 pmos 108 0.5  18 outn  vbp  vdd   vdd
    XMRF  nmos 16  0.13 4  fn    rst  fp    vss
    XMR   nmos 16  0.13 4  x1n   rst  x1p   vss
    XCC1  cap_cmim 28 28 - outp zn  -  -
    XCC2  cap_cmim 28 28 - outn zp  -  -
    XRZ1  rppd 1   9    -  zn    x1n  vss  -
    XRZ2  rppd 1   9    -  zp    x1p  vss  -
    XMPB1 pmos 3   0.5  1  vcn   vbp  vdd   vdd
    XMNB1 nmos 2   1    1  vcn   vcn  nb    vss
    XMNB2 nmos 0.5 2    1  nb    vcn  vss   vss
    XMNB3 nmos 4   2    1  vcp   vbn  vss   vss
    XMPB3 pmos 3   0.5  1  vcp   vcp  pb    vdd
    XMPB4 pmos 0.5 2    1  pb    vcp  vdd   vdd
}
set cmfb_devices {
    XCFP cap_cmim 10 10 - cmc outp -  -
    XCFN cap_cmim 10 10 - cmc outn -  -
    XCSP cap_cmim 7  7  - tp  bp   -  -
    XCSN cap_cmim 7  7  - tn  bn   -  -
    XN1  nmos 1.5 0.13 1  tp  q1   vcm  vss
    XP1  pmos 3   0.13 1  tp  q1b  vcm  vdd
    XN2  nmos 1.5 0.13 1  bp  q1   vbcm vss
    XP2  pmos 3   0.13 1  bp  q1b  vbcm vdd
    XN3  nmos 1.5 0.13 1  tn  q1   vcm  vss
    XP3  pmos 3   0.13 1  tn  q1b  vcm  vdd
    XN4  nmos 1.5 0.13 1  bn  q1   vbcm vss
    XP4  pmos 3   0.13 1  bn  q1b  vbcm vdd
    XN5  nmos 1.5 0.13 1  tp  q2   outp vss
    XP5  pmos 3   0.13 1  tp  q2b  outp vdd
    XN6  nmos 1.5 0.13 1  bp  q2   cmc  vss
    XP6  pmos 3   0.13 1  bp  q2b  cmc  vdd
    XN7  nmos 1.5 0.13 1  tn  q2   outn vss
    XP7  pmos 3   0.13 1  tn  q2b  outn vdd
    XN8  nmos 1.5 0.13 1  bn  q2   cmc  vss
    XP8  pmos 3   0.13 1  bn  q2b  cmc  vdd
}

# ---- placement: rows bottom to top; each row's wires rise or fall into its own channel ----
# The input pair is a 2 x 2 common centroid (A = XMP1, B = XMP2, each split in two) between
# dummies; mirrored devices sit mirrored about the centre of their row.
set ota_rows {
    caps {XRZ1 XCC1 XCC2 XRZ2}
    nmos {XMNB3 XMNB2 XMNB1 XMN11 XMN3 XMN5 XMRF XMR XMN6 XMN4 XMN12}
    pmos {XMPB4 XMPB3 XMPB1 XMP13 XMP9 XMP7 XMPCN XMP0 PAIR XMPT XMPCP XMP8 XMP10 XMP14 XMPC}
}
set cmfb_rows {
    caps {XCSP XCFP XCFN XCSN}
    nmos {XN1 XN2 XN5 XN6 XN8 XN7 XN4 XN3}
    pmos {XP1 XP2 XP5 XP6 XP8 XP7 XP4 XP3}
}
set ota_ports {inp inn outp outn cmc rst vbp vbn vdd vss}
set cmfb_ports {outp outn cmc vcm vbcm q1 q1b q2 q2b vdd vss}

# ---- drawing rules used below (um) ----
set gap 2.0        ;# between device boundaries in a row: room for a gate riser and the wells
set pitch 0.8      ;# channel track pitch (metal5, 0.3 wide)
set chgap 1.5      ;# rows to channels

proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box [r5 $x0]um [r5 $y0]um [r5 $x1]um [r5 $y1]um
    paint $layer
}
# A 0.2 um square via (cut with minimum surround) centred at x, y.
proc via {type x y} { rect $type [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
# Stack from metal a up to metal b (1..5) at x, y, with pads big enough for the area rule.
proc stack {a b x y} {
    for {set m $a} {$m < $b} {incr m} {
        if {$m > $a || $m == 1} {
            rect metal$m [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        }
        via via$m $x $y
    }
}

# Riser: a metal4 line at x from y0 to the channel (wired later), recorded per net.
proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

# Place a MOS device from the kit's generator with its boundary's lower left at x, y; wire its
# drain and source columns to metal2 straps (both gate bars drawn, for the implant rules at the
# finger ends) and its gate bar out to the side, each to a metal4 riser.
# dcol: the drain column used for its riser (0 or 2); gside: gate riser right (1) or left (-1).
proc mos {name type W L nf D G S B x y {dcol 0} {gside 1} {dummy 0}} {
    global gap
    # The generator draws fingers on a 10 nm grid: the gate bars below must sit where it puts them.
    set wf [expr {round(double($W) / $nf * 100.0) / 100.0}]
    if {abs($wf * $nf - $W) > 1e-6} {
        puts "layout/ota.tcl: $name drawn at [expr {$wf * $nf}] um for the schematic's $W um (fingers on the 10 nm grid)"
    }
    if {$nf > 1 && $wf < 2.0} { error "$name: fingers under 2 um need a strap plan" }
    box [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    magic::gencell sg13g2::sg13_lv_$type $name w $wf l $L nf $nf guard 1 topc 1 botc 1 conn_gates 1 \
        viasrc 0 viadrn 0
    set p [expr {$L + 0.38}]
    set bw [expr {1.02 + $nf * $p}]
    set bh [expr {$wf + 1.18}]
    set ybar [expr {$y + $wf + 0.81}]
    if {$dummy} {
        # every terminal on the ring: metal1 from each column to the ring, from the gate bar up
        for {set i 0} {$i <= $nf} {incr i} {
            set xc [expr {$x + 0.51 + $i * $p}]
            rect metal1 [expr {$xc-0.13}] $y [expr {$xc+0.13}] [expr {$y+0.8}]
        }
        set xg [expr {$x + 0.51 + 0.5 * $p}]
        rect metal1 [expr {$xg-0.13}] [expr {$ybar}] [expr {$xg+0.13}] [expr {$y+$bh}]
    } else {
        # drain and source: via1 on the metal1 columns, a metal2 strap a net, one column up to metal4
        foreach {term col ys} [list D $dcol 0.7 S 1 0.3] {
            set net [set $term]
            set first [expr {$term eq "D" ? 0 : 1}]
            if {$nf == 1} {
                # one column: the metal2 pad grows away from the gate for the area rule
                set yv [expr {$y + 0.59 + $wf / 2.0}]
                set xc [expr {$x + 0.51 + $first * $p}]
                set x0 [expr {$first == 0 ? $xc - 0.6 : $xc - 0.05}]
                set x1 [expr {$first == 0 ? $xc + 0.05 : $xc + 0.6}]
                set e 0.1
                set h 0.1
            } else {
                set yv [expr {$y + 0.59 + $ys * $wf}]
                set x0 [expr {$x + 0.51 + $first * $p}]
                set x1 [expr {$x + 0.51 + ($nf - (($nf - $first) % 2)) * $p}]
                set e [expr {$x1 > $x0 ? 0.15 : 0.3}]
                set h 0.15
            }
            for {set i $first} {$i <= $nf} {incr i 2} {
                via via1 [expr {$x + 0.51 + $i * $p}] $yv
            }
            rect metal2 [expr {$x0-$e}] [expr {$yv-$h}] [expr {$x1+$e}] [expr {$yv+$h}]
            set xr [expr {$x + 0.51 + ($nf == 1 ? $first : $col) * $p}]
            via via2 $xr $yv
            rect metal3 [expr {$xr-0.13}] [expr {$yv-0.3}] [expr {$xr+0.13}] [expr {$yv+0.3}]
            via via3 $xr $yv
            riser $net $xr $yv
        }
        # gate: the metal2 bar runs out to the side, then up to metal3 and the riser
        if {$gside > 0} {
            set xa [expr {$x + 0.51 + $nf * $p}]
            set xg [expr {$x + $bw + 0.6}]
            rect metal2 $xa [expr {$ybar-0.1}] [expr {$xg+0.15}] [expr {$ybar+0.1}]
            if {$nf == 1} {
                # a one-finger bottom bar is under the area rule: join it to the top one outside
                rect metal2 $xa [expr {$y+0.27}] [expr {$xg+0.1}] [expr {$y+0.47}]
                rect metal2 [expr {$xg-0.1}] [expr {$y+0.27}] [expr {$xg+0.1}] [expr {$ybar}]
            }
        } else {
            set xa [expr {$x + 0.51}]
            set xg [expr {$x - 0.5}]
            rect metal2 [expr {$xg-0.15}] [expr {$ybar-0.1}] $xa [expr {$ybar+0.1}]
        }
        via via2 $xg $ybar
        rect metal3 [expr {$xg-0.2}] [expr {$ybar-0.2}] [expr {$xg+0.2}] [expr {$ybar+0.2}]
        via via3 $xg $ybar
        riser $G $xg $ybar
    }
    # bulk: the guard ring's corner on the channel side
    global rowdir
    set yb [expr {$rowdir > 0 ? $y + $bh : $y}]
    stack 1 4 $x $yb
    riser $B $x $yb
    return [list $bw $bh]
}

# A cap_cmim from the generator at x, y: the top plate leaves on TopMetal1 upwards to a TopVia1
# pad, the bottom plate on a metal5 tab to the left; both rise on metal4.
proc mim {name W L top bot x y} {
    box [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    magic::gencell sg13g2::cap_cmim $name w $W l $L
    set bw [expr {$W + 1.2}]
    set bh [expr {$L + 1.2}]
    set cx [expr {$x + $bw / 2.0}]
    set yt [expr {$y + $bh}]
    rect metal6 [expr {$cx-1.0}] [expr {$yt-1.0}] [expr {$cx+1.0}] [expr {$yt+3.1}]
    rect metal5 [expr {$cx-0.5}] [expr {$yt+0.8}] [expr {$cx+0.5}] [expr {$yt+2.9}]
    rect via5 [expr {$cx-0.31}] [expr {$yt+2.1}] [expr {$cx+0.31}] [expr {$yt+2.72}]
    via via4 $cx [expr {$yt+1.1}]
    riser $top $cx [expr {$yt+1.1}]
    rect metal5 [expr {$x-2.0}] [expr {$yt-1.5}] [expr {$x+0.1}] [expr {$yt}]
    via via4 [expr {$x-1.5}] [expr {$yt-0.6}]
    riser $bot [expr {$x-1.5}] [expr {$yt-0.6}]
    return [list [expr {$bw + 2.5}] [expr {$bh + 3.0}] 2.5]
}

# An rppd (no contact bar, 'bar 0') at x, y: both heads rise on metal4, the ring to the bulk net.
proc res {name W L r1 r2 b x y} {
    box [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    magic::gencell sg13g2::rppd $name w $W l $L bar 0
    set bw [expr {$W + 1.12}]
    set bh [expr {$L + 1.98}]
    set cx [expr {$x + $bw / 2.0}]
    stack 2 4 [expr {$cx - 0.25}] [expr {$y + $L + 1.27}]
    riser $r1 [expr {$cx - 0.25}] [expr {$y + $L + 1.27}]
    stack 2 4 [expr {$cx + 0.25}] [expr {$y + 0.71}]
    riser $r2 [expr {$cx + 0.25}] [expr {$y + 0.71}]
    stack 1 4 $x [expr {$y + $bh}]
    riser $b $x [expr {$y + $bh}]
    return [list $bw $bh]
}

# Draw one cell: rows from the bottom, each followed (caps, nmos) or preceded (pmos) by its channel.
proc draw_cell {cell devices rows ports} {
    global gap pitch chgap risers rowdir
    cellname create $cell
    load $cell
    foreach {n t W L nf a b c d} $devices { set dev($n) [list $t $W $L $nf $a $b $c $d] }
    set y 0.0
    set chan {}
    set xmax 0.0
    foreach {kind names} $rows {
        set risers {}
        set rowdir [expr {$kind eq "pmos" ? -1 : 1}]
        if {$rowdir < 0} {
            # the channel below a falling row: tracks first, the row above them
            set nets [pmos_row_nets $names dev]
            set ych [expr {$y + $chgap}]
            set y [expr {$ych + [llength $nets] * $pitch + $chgap}]
        }
        set x 0.0
        set htop 0.0
        foreach n $names {
            if {$n eq "PAIR"} {
                set r [pair $dev(XMP1) $dev(XMP2) $x $y]
            } else {
                lassign $dev($n) t W L nf a b c d
                switch $t {
                    cap_cmim { set r [mim $n $W $L $a $b [expr {$x + 2.5}] $y] }
                    rppd     { set r [res $n $W $L $a $b $c $x $y] }
                    default  { set r [mos $n $t $W $L $nf $a $b $c $d $x $y] }
                }
            }
            set x [expr {$x + [lindex $r 0] + $gap}]
            set htop [expr {max($htop, [lindex $r 1])}]
        }
        set xmax [expr {max($xmax, $x)}]
        if {$rowdir > 0} {
            set ych [expr {$y + $htop + $chgap}]
            set nets [lsort -unique [lmap r $risers {lindex $r 0}]]
            set y [expr {$ych + [llength $nets] * $pitch + $chgap}]
        }
        # tracks, one a net; each riser runs to its track
        set i 0
        foreach net $nets {
            set yt [expr {$ych + 0.4 + $i * $pitch}]
            set track($kind,$net) $yt
            incr i
        }
        foreach r $risers {
            lassign $r net xr yr
            set yt $track($kind,$net)
            rect metal4 [expr {$xr-0.1}] [expr {min($yr,$yt)-0.15}] [expr {$xr+0.1}] [expr {max($yr,$yt)+0.15}]
            via via4 $xr $yt
            lappend span($kind,$net) $xr
        }
        lappend chan $kind
    }
    # side connectors on the right join the tracks of one net; ports are labelled there
    set xs [expr {$xmax + 1.0}]
    set allnets [lsort -unique [concat $ports [lmap k [array names span] {lindex [split $k ,] 1}]]]
    set k 0
    foreach net $allnets {
        set ys {}
        set xc [expr {$xs + $k * $pitch}]
        foreach kind $chan {
            if {![info exists span($kind,$net)]} continue
            set yt $track($kind,$net)
            set x0 [tcl::mathfunc::min {*}$span($kind,$net)]
            rect metal5 [expr {$x0-0.15}] [expr {$yt-0.15}] [expr {$xc+0.15}] [expr {$yt+0.15}]
            via via4 $xc $yt
            lappend ys $yt
        }
        if {[llength $ys] == 0} { error "$cell: port $net has no device" }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        rect metal4 [expr {$xc-0.1}] [expr {$y0-0.15}] [expr {$xc+0.1}] [expr {max($y1+0.15, $y0+0.65)}]
        if {[lsearch $ports $net] >= 0} {
            box [r5 [expr {$xc-0.1}]]um [r5 [expr {$y0-0.1}]]um [r5 [expr {$xc+0.1}]]um [r5 [expr {$y0+0.1}]]um
            label $net c metal4
            port make [expr {[lsearch $ports $net] + 1}]
        }
        incr k
    }
}

# Nets of a falling row, known before it is drawn (its channel lies below it).
proc pmos_row_nets {names devname} {
    upvar $devname dev
    set nets {}
    foreach n $names {
        if {$n eq "PAIR"} { set n XMP1; lappend nets fp inn }
        lassign $dev($n) t W L nf a b c d
        lappend nets $a $b $c $d
    }
    return [lsort -unique $nets]
}

# The input pair: A and B each in two halves, A B over B A, with a dummy at each end of a row.
proc pair {A B x y} {
    global gap rowdir
    lassign $A t W L nf a1 g1 s1 b1
    lassign $B t W L nf a2 g2 s2 b2
    if {$nf % 2} { error "input pair: ng must be even to split in two" }
    set w [expr {$W / 2.0}]
    set f [expr {$nf / 2}]
    set xx $x
    # lower row: dummy B A dummy, gates to the right, drains on column 0
    set r [mos XPD0 $t $w $L $f vdd vdd vdd vdd $xx $y 0 1 1]
    set xx [expr {$xx + [lindex $r 0] + $gap}]
    set r [mos XMP2B $t $w $L $f $a2 $g2 $s2 $b2 $xx $y 0 1]
    set xx [expr {$xx + [lindex $r 0] + $gap}]
    set r [mos XMP1B $t $w $L $f $a1 $g1 $s1 $b1 $xx $y 0 1]
    set xx [expr {$xx + [lindex $r 0] + $gap}]
    set r [mos XPD1 $t $w $L $f vdd vdd vdd vdd $xx $y 0 1 1]
    set xx [expr {$xx + [lindex $r 0]}]
    set bh [lindex $r 1]
    # upper row: dummy A B dummy, gates to the left, drains on column 2, over the lower row
    set yu [expr {$y + $bh + $gap}]
    set xx $x
    set r [mos XPD2 $t $w $L $f vdd vdd vdd vdd $xx $yu 0 1 1]
    set xx [expr {$xx + [lindex $r 0] + $gap}]
    set r [mos XMP1A $t $w $L $f $a1 $g1 $s1 $b1 $xx $yu 2 -1]
    set xx [expr {$xx + [lindex $r 0] + $gap}]
    set r [mos XMP2A $t $w $L $f $a2 $g2 $s2 $b2 $xx $yu 2 -1]
    set xx [expr {$xx + [lindex $r 0] + $gap}]
    set r [mos XPD3 $t $w $L $f vdd vdd vdd vdd $xx $yu 0 1 1]
    return [list [expr {$xx + [lindex $r 0] - $x}] [expr {2 * $bh + $gap}]]
}

# A failure anywhere stops Magic with a non-zero status, so make sees it.
if {[catch {
    file mkdir build/layout
    foreach cell {ota cmfb} {
        file delete -force build/layout/$cell.gds build/layout/$cell.mag
        draw_cell $cell [set ${cell}_devices] [set ${cell}_rows] [set ${cell}_ports]
        select top cell
        drc catchup
        puts "magic drc $cell: [drc list count total]"
    }
    cd build/layout
    foreach cell {ota cmfb} {
        load $cell
        writeall force $cell
        gds write $cell.gds
    }
} problem]} {
    puts stderr "layout/ota.tcl: $problem"
    exit 1
}
quit -noprompt
