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
# dummies; mirrored devices sit mirrored about the centre line, which runs through the device
# named in ota_centre in every row. The first stage gathers round that line: the second-stage
# NMOS, the cascodes and the folding sinks beside the folding-node short XMRF, the Miller RC
# beside the output short XMR, each with its drain and source risers on the side nearest the line.
set ota_rows {
    caps {XCC1 XRZ1 XMR XRZ2 XCC2}
    nmos {XMNB3 XMNB2 XMNB1 XMN3 XMN5 XMN11 XMRF XMN12 XMN6 XMN4}
    pmos {XMPB4 XMPB3 XMPB1 XMP13 XMP0 XMP9 XMPCN XMP7 PAIR XMP8 XMPCP XMP10 XMPT XMP14 XMPC}
}
set ota_centre {caps XMR nmos XMRF pmos PAIR}
# Internal nets, wired where they are: a track a channel over their own devices only, channels
# joined by metal4 jumpers, in this order from the channels' shared edges (x1n and x1p nearest).
# Every other net runs to the side connectors on the right, where the ports are; outp runs to its
# own on the left, so that it mirrors outn.
set ota_local {x1n x1p fn fp vcn vcp zn zp an ap tail ctail nb pb}
set ota_left {outp}
# The other tracks of each channel from the bottom up ('-' an empty track): rst beside vss, and
# the outputs apart and off the bias lines, so each couples to supplies rather than to a signal.
set ota_tracks {
    caps {rst vss outp zn zp outn}
    nmos {outp vss rst - vbn nb outn}
    pmos {vss outp vdd vbn inp tail cmc ctail pb an ap vbp inn - outn}
}
# The CMFB is mirrored about a centre line between two devices of each row: the p side (tp, bp,
# outp) left, the n side right. Each p-side net and its mirror on the n side share one track y, the
# one ending left of the line and the other right of it, so each plate has the same neighbours as
# its mirror. The plates are local nets, wired over their own side only; outp runs to its own
# connector on the left. The phase tracks lie next to their rows, a supply or bias track away from
# the outputs and the plates, which lie at the channels' shared edges.
set cmfb_rows {
    caps {XCSP XCFP XCFN XCSN}
    nmos {XN1 XN2 XN5 XN6 XN8 XN7 XN4 XN3}
    pmos {XP1 XP2 XP5 XP6 XP8 XP7 XP4 XP3}
}
set cmfb_centre {caps {XCFP XCFN} nmos {XN6 XN8} pmos {XP6 XP8}}
set cmfb_local {tp tn bp bn}
set cmfb_left {outp}
set cmfb_tracks {
    caps {outp - cmc}
    nmos {q2 q1 vss outp vcm cmc vbcm}
    pmos {vbcm cmc vcm outp vdd q1b q2b}
}
set cmfb_mirrors {tp tn bp bn outp outn}
# The right connectors from the rows outwards: outn where outp's mirror lies, cmc furthest from it.
set cmfb_connectors {outn - vss vdd q1 q1b q2 q2b vbcm vcm cmc}
# A plate's jumper keeps this far (um) from the phase lines' metal4: where it passed a gate riser at
# the minimum spacing, q1 coupled twice as much onto bp as onto tp.
set cmfb_apart {1.2 {tp tn bp bn} {q1 q1b q2 q2b}}
set ota_mirrors {}
set ota_connectors {}
set ota_apart {}
set ota_ports {inp inn outp outn cmc rst vbp vbn vdd vss}
set cmfb_ports {outp outn cmc vcm vbcm q1 q1b q2 q2b vdd vss}

# ---- drawing rules used below (um) ----
set gap 2.0        ;# between device boundaries in a row: room for a gate riser and the wells
set pitch 0.8      ;# channel track pitch (metal5, 0.3 wide)
set chgap 1.5      ;# rows to channels
set m4clear 0.3    ;# a jumper's metal4 from any other net's metal4 (the rule is 0.21)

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

# Boundary width of a device of the table (as the procs below draw it), for placing a row.
proc devwidth {name devname} {
    global gap
    upvar $devname dev
    if {$name eq "PAIR"} {
        lassign $dev(XMP1) t W L nf
        return [expr {4 * (1.02 + $nf / 2 * ($L + 0.38)) + 3 * $gap}]
    }
    lassign $dev($name) t W L nf
    switch $t {
        cap_cmim { return [expr {$W + 1.2 + 2.5}] }
        rppd     { return [expr {$W + 1.12}] }
        default  { return [expr {1.02 + $nf * ($L + 0.38)}] }
    }
}

# Boundary height of a device of the table (a rising row's devices hang from its top, so their
# risers to the channel above are short).
proc devheight {name devname} {
    global gap
    upvar $devname dev
    set m [expr {$name eq "PAIR" ? "XMP1" : $name}]
    lassign $dev($m) t W L nf
    switch $t {
        cap_cmim { return [expr {$L + 1.2 + 3.0}] }
        rppd     { return [expr {$L + 1.98}] }
    }
    # the pair's halves have half the width in half the fingers: the same finger width
    set bh [expr {round(double($W) / $nf * 100.0) / 100.0 + 1.18}]
    return [expr {$name eq "PAIR" ? 2 * $bh + $gap : $bh}]
}

# Place a MOS device from the kit's generator with its boundary's lower left at x, y; wire its
# drain and source columns to metal2 straps (both gate bars drawn, for the implant rules at the
# finger ends) and its gate bar out to the side, each to a metal4 riser.
# dcol: the drain column used for its riser (0 or 2); gside: gate riser right (1) or left (-1);
# near: 1 puts the drain and source risers on the last columns (the right end), 2 the source's only;
# mirror: the gate riser 0.6 um left of the device and the bulk on the ring's right corner, as a
# device left of the centre line has them on the right and left.
proc mos {name type W L nf D G S B x y {dcol 0} {gside 1} {dummy 0} {near 0} {mirror 0}} {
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
    if {$mirror} {
        # a one-finger device mirrors by exchanging its drain and source (their columns swap sides)
        if {$nf == 1} { lassign [list $S $D] D S }
        set gside -1
    }
    set scol 1
    if {$nf > 1 && $near >= 1} { set scol [expr {$nf - 1 + $nf % 2}] }
    if {$nf > 1 && $near == 1} { set dcol [expr {$nf - $nf % 2}] }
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
        foreach {term col ys} [list D $dcol 0.7 S $scol 0.3] {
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
            set xg [expr {$x - ($mirror ? 0.6 : 0.5)}]
            rect metal2 [expr {$xg-0.15}] [expr {$ybar-0.1}] $xa [expr {$ybar+0.1}]
            if {$nf == 1} {
                # the bottom bar joined to the top one outside, as on the right
                rect metal2 [expr {$xg-0.1}] [expr {$y+0.27}] $xa [expr {$y+0.47}]
                rect metal2 [expr {$xg-0.1}] [expr {$y+0.27}] [expr {$xg+0.1}] [expr {$ybar}]
            }
        }
        via via2 $xg $ybar
        rect metal3 [expr {$xg-0.2}] [expr {$ybar-0.2}] [expr {$xg+0.2}] [expr {$ybar+0.2}]
        via via3 $xg $ybar
        riser $G $xg $ybar
    }
    # bulk: the guard ring's corner on the channel side
    global rowdir
    set yb [expr {$rowdir > 0 ? $y + $bh : $y}]
    set xb [expr {$mirror ? $x + $bw : $x}]
    stack 1 4 $xb $yb
    riser $B $xb $yb
    return [list $bw $bh]
}

# A cap_cmim from the generator at x, y: the top plate leaves on TopMetal1 upwards to a TopVia1
# pad, the bottom plate on a metal5 tab to the left (side -1) or right (side 1); both rise on
# metal4. Its area is recorded as closed to jumpers.
proc mim {name W L top bot x y {side -1}} {
    global keepout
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
    if {$side < 0} {
        rect metal5 [expr {$x-2.0}] [expr {$yt-1.5}] [expr {$x+0.1}] [expr {$yt}]
        set xt [expr {$x-1.5}]
    } else {
        rect metal5 [expr {$x+$bw-0.1}] [expr {$yt-1.5}] [expr {$x+$bw+2.0}] [expr {$yt}]
        set xt [expr {$x+$bw+1.5}]
    }
    via via4 $xt [expr {$yt-0.6}]
    riser $bot $xt [expr {$yt-0.6}]
    lappend keepout [list {} [expr {$x-2.0}] $y [expr {$x+$bw+2.0}] [expr {$yt+3.1}]]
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

# Order of a channel's tracks, bottom to top: local nets that continue to the channel below
# first (nearest first), ports and the rest, then local nets that continue to the channel above
# (nearest last), so a jumper between two channels crosses as few tracks as it can; the rest in
# the cell's track order, then by name.
proc track_order {nets below above local order} {
    set low {}
    set high {}
    foreach net $local {
        if {[lsearch $nets $net] < 0} continue
        if {[lsearch $above $net] >= 0} {
            set high [linsert $high 0 $net]
        } elseif {[lsearch $below $net] >= 0} {
            lappend low $net
        }
    }
    set mid {}
    foreach net [concat $order $nets] {
        if {$net eq "-"} {
            lappend mid $net
            continue
        }
        if {[lsearch $nets $net] < 0 || [lsearch [concat $low $mid $high] $net] >= 0} continue
        lappend mid $net
    }
    return [concat $low $mid $high]
}

# A jumper's x between two tracks of one net: the point that lengthens the two tracks least, on
# a 50 nm grid, where its metal4 keeps m4clear from every other net's metal4 and from the caps;
# of equal ones the nearest the centre line xc, so mirrored nets get mirrored jumpers.
proc jumper_x {net spanA spanB y0 y1 xc} {
    global m4 keepout m4clear apart
    set lo [expr {min([lindex $spanA 0], [lindex $spanB 0]) - 6.0}]
    set hi [expr {max([lindex $spanA 1], [lindex $spanB 1]) + 6.0}]
    set best {}
    set bestcost 1e9
    for {set i 0} {$lo + $i * 0.05 <= $hi} {incr i} {
        set x [expr {round(($lo + $i * 0.05) * 20.0) / 20.0}]
        set cost 0.0
        foreach s [list $spanA $spanB] {
            lassign $s a b
            if {$x < $a} { set cost [expr {$cost + $a - $x}] }
            if {$x > $b} { set cost [expr {$cost + $x - $b}] }
        }
        set cost [expr {$cost + 1e-4 * abs($x - $xc)}]
        if {$cost >= $bestcost} continue
        set clear 1
        foreach r [concat $m4 $keepout] {
            lassign $r n rx0 ry0 rx1 ry1
            if {$n eq $net} continue
            set cl $m4clear
            if {[llength $apart] && [lsearch [lindex $apart 1] $net] >= 0 && [lsearch [lindex $apart 2] $n] >= 0} {
                set cl [lindex $apart 0]
            }
            if {$ry1 + $cl <= $y0 - 0.15 || $ry0 - $cl >= $y1 + 0.15} continue
            if {$rx1 + $cl <= $x - 0.1 || $rx0 - $cl >= $x + 0.1} continue
            set clear 0
            break
        }
        if {$clear} {
            set best $x
            set bestcost $cost
        }
    }
    if {$best eq {}} { error "no clear place for a jumper of $net" }
    return $best
}

# Draw one cell: rows from the bottom, each followed (caps, nmos) or preceded (pmos) by its channel.
proc draw_cell {cell devices rows centre local order left ports {mirrors {}} {connectors {}}} {
    global gap pitch chgap risers rowdir m4 keepout
    cellname create $cell
    load $cell
    foreach {n t W L nf a b c d} $devices { set dev($n) [list $t $W $L $nf $a $b $c $d] }
    set m4 {}
    set keepout {}
    # each row's nets, and each row's start so that its centre device sits on one line
    set xc 0.0
    foreach {kind names} $rows {
        set rnets($kind) [row_nets $names dev]
        set off 0.0
        set cdev($kind) {}
        if {[dict exists $centre $kind]} {
            # a centre of two devices puts the line midway between them
            set cdev($kind) [dict get $centre $kind]
            foreach n $names {
                set w [devwidth $n dev]
                if {$n eq $cdev($kind)} {
                    set off [expr {$off + $w / 2.0}]
                    break
                }
                if {[llength $cdev($kind)] == 2 && $n eq [lindex $cdev($kind) 0]} {
                    set off [expr {$off + $w + $gap / 2.0}]
                    break
                }
                set off [expr {$off + $w + $gap}]
            }
        }
        set coff($kind) $off
        set xc [expr {max($xc, $off)}]
    }
    set kinds [dict keys $rows]
    set y 0.0
    set chan {}
    set xmax 0.0
    set xmin 1e9
    set ki 0
    foreach {kind names} $rows {
        set risers {}
        set rowdir [expr {$kind eq "pmos" ? -1 : 1}]
        set below {}
        set above {}
        if {$ki > 0} { set below $rnets([lindex $kinds [expr {$ki-1}]]) }
        if {$ki < [llength $kinds] - 1} { set above $rnets([lindex $kinds [expr {$ki+1}]]) }
        set nets [track_order $rnets($kind) $below $above $local \
            [expr {[dict exists $order $kind] ? [dict get $order $kind] : {}}]]
        # the second net of a mirror pair takes the first one's track
        set shared {}
        foreach {pa pb} $mirrors {
            if {[lsearch $nets $pa] >= 0 && [lsearch $nets $pb] >= 0} {
                set nets [lsearch -all -inline -not -exact $nets $pb]
                lappend shared $pa $pb
            }
        }
        if {$rowdir < 0} {
            # the channel below a falling row: tracks first, the row above them
            set ych [expr {$y + $chgap}]
            set y [expr {$ych + [llength $nets] * $pitch + $chgap}]
        }
        set x [expr {$xc - $coff($kind)}]
        set xmin [expr {min($xmin, $x)}]
        # left of the centre device: risers and the cap's tab on the right, towards the centre
        set before [expr {$cdev($kind) ne {}}]
        set hang [expr {$rowdir > 0 && $cdev($kind) ne {}}]
        set hrow [tcl::mathfunc::max {*}[lmap n $names {devheight $n dev}]]
        set y0row $y
        set htop 0.0
        foreach n $names {
            set y [expr {$hang ? $y0row + $hrow - [devheight $n dev] : $y0row}]
            if {$n eq [lindex $cdev($kind) end]} { set before 0 }
            set near [expr {$before ? 1 : ($n eq $cdev($kind) ? 2 : 0)}]
            set mirror [expr {$cdev($kind) ne {} && !$before && $n ne $cdev($kind)}]
            if {$n eq "PAIR"} {
                set r [pair $dev(XMP1) $dev(XMP2) $x $y]
            } else {
                lassign $dev($n) t W L nf a b c d
                switch $t {
                    cap_cmim {
                        set r [mim $n $W $L $a $b [expr {$before ? $x : $x + 2.5}] $y [expr {$before ? 1 : -1}]]
                    }
                    rppd     { set r [res $n $W $L $a $b $c $x $y] }
                    default  { set r [mos $n $t $W $L $nf $a $b $c $d $x $y 0 1 0 $near $mirror] }
                }
            }
            if {abs([lindex $r 1] - [devheight $n dev]) > 1e-6} { error "$n: height [lindex $r 1] drawn" }
            set x [expr {$x + [lindex $r 0] + $gap}]
            set htop [expr {max($htop, [lindex $r 1])}]
        }
        set y $y0row
        set xmax [expr {max($xmax, $x)}]
        if {$rowdir > 0} {
            set ych [expr {$y + $htop + $chgap}]
            set y [expr {$ych + [llength $nets] * $pitch + $chgap}]
        }
        # tracks, one a net; each riser runs to its track
        set i 0
        foreach net $nets {
            set yt [expr {$ych + 0.4 + $i * $pitch}]
            set track($kind,$net) $yt
            incr i
        }
        foreach {pa pb} $shared { set track($kind,$pb) $track($kind,$pa) }
        foreach r $risers {
            lassign $r net xr yr
            if {![info exists track($kind,$net)]} { error "$cell: $net has no track in $kind" }
            set yt $track($kind,$net)
            set y0 [expr {min($yr,$yt)-0.15}]
            set y1 [expr {max($yr,$yt)+0.15}]
            rect metal4 [expr {$xr-0.1}] $y0 [expr {$xr+0.1}] $y1
            lappend m4 [list $net [expr {$xr-0.2}] $y0 [expr {$xr+0.2}] $y1]
            via via4 $xr $yt
            lappend span($kind,$net) $xr
        }
        lappend chan $kind
        incr ki
    }
    # local nets: jumpers between the tracks of neighbouring channels, then the tracks themselves
    foreach net $local {
        set ks {}
        foreach kind $chan {
            if {[info exists span($kind,$net)]} { lappend ks $kind }
        }
        for {set j 1} {$j < [llength $ks]} {incr j} {
            set ka [lindex $ks [expr {$j-1}]]
            set kb [lindex $ks $j]
            set ya $track($ka,$net)
            set yb $track($kb,$net)
            set sa [list [tcl::mathfunc::min {*}$span($ka,$net)] [tcl::mathfunc::max {*}$span($ka,$net)]]
            set sb [list [tcl::mathfunc::min {*}$span($kb,$net)] [tcl::mathfunc::max {*}$span($kb,$net)]]
            set xj [jumper_x $net $sa $sb $ya $yb $xc]
            rect metal4 [expr {$xj-0.1}] [expr {$ya-0.15}] [expr {$xj+0.1}] [expr {$yb+0.15}]
            lappend m4 [list $net [expr {$xj-0.1}] [expr {$ya-0.15}] [expr {$xj+0.1}] [expr {$yb+0.15}]]
            via via4 $xj $ya
            via via4 $xj $yb
            lappend span($ka,$net) $xj
            lappend span($kb,$net) $xj
            puts "layout/ota.tcl: $cell $net jumper $ka-$kb at x [format %.2f $xj]"
        }
        foreach kind $ks {
            set x0 [expr {[tcl::mathfunc::min {*}$span($kind,$net)] - 0.15}]
            set x1 [expr {[tcl::mathfunc::max {*}$span($kind,$net)] + 0.15}]
            if {$x1 - $x0 < 1.0} {
                # the area rule: a track no shorter than 1 um
                set xm [expr {($x0 + $x1) / 2.0}]
                set x0 [expr {$xm - 0.5}]
                set x1 [expr {$xm + 0.5}]
            }
            set yt $track($kind,$net)
            rect metal5 $x0 [expr {$yt-0.15}] $x1 [expr {$yt+0.15}]
            puts "layout/ota.tcl: $cell $net track in $kind [format %.1f [expr {$x1 - $x0}]] um"
        }
    }
    # side connectors on the right (the left for the nets in left) join the tracks of one net;
    # ports are labelled there
    set xs [expr {$xmax + 1.0}]
    set xsl [expr {$xmin - 1.0}]
    set allnets [lsort -unique [concat $ports [lmap k [array names span] {lindex [split $k ,] 1}]]]
    # The right connectors in the cell's order where it gives one ('-' an empty place), then by
    # name. In a cell of mirror pairs every track to the right that is not a pair's reaches as far
    # left of the centre line as its connector lies right of it, so it crosses the risers and the
    # output connectors of both sides alike.
    set allnets [concat $connectors [lmap n $allnets {expr {[lsearch $connectors $n] >= 0 ? [continue] : $n}}]]
    set xline $xc
    set k 0
    set kl 0
    foreach net $allnets {
        if {[lsearch $local $net] >= 0} continue
        if {$net eq "-"} {
            incr k
            continue
        }
        set ys {}
        set onleft [expr {[lsearch $left $net] >= 0}]
        set xc [expr {$onleft ? $xsl - $kl * $pitch : $xs + $k * $pitch}]
        foreach kind $chan {
            if {![info exists span($kind,$net)]} continue
            set yt $track($kind,$net)
            if {$onleft} {
                set x0 $xc
                set x1 [tcl::mathfunc::max {*}$span($kind,$net)]
            } else {
                set x0 [tcl::mathfunc::min {*}$span($kind,$net)]
                set x1 $xc
                if {[llength $mirrors] && [lsearch $mirrors $net] < 0} { set x0 [expr {min($x0, 2.0 * $xline - $xc)}] }
            }
            rect metal5 [expr {$x0-0.15}] [expr {$yt-0.15}] [expr {$x1+0.15}] [expr {$yt+0.15}]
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
        if {$onleft} { incr kl } else { incr k }
    }
}

# Nets of a row, known before it is drawn (a falling row's channel lies below it).
proc row_nets {names devname} {
    upvar $devname dev
    set nets {}
    foreach n $names {
        set ds [expr {$n eq "PAIR" ? {XMP1 XMP2} : [list $n]}]
        foreach m $ds {
            lassign $dev($m) t W L nf a b c d
            foreach net [list $a $b $c $d] {
                if {$net ne "-"} { lappend nets $net }
            }
        }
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
        set apart [set ${cell}_apart]
        draw_cell $cell [set ${cell}_devices] [set ${cell}_rows] [set ${cell}_centre] \
            [set ${cell}_local] [set ${cell}_tracks] [set ${cell}_left] [set ${cell}_ports] \
            [set ${cell}_mirrors] [set ${cell}_connectors]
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
