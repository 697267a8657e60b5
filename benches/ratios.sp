Klastep ratios: a1, a2 and the feed-forward weights from charge transfers through the real input cells
* The sampler into INT1, int2_in into INT2, ffsum into the comparator's input, with ideal phases
* (p1 1..48 ns, p1d to 49 ns, p2 51..98 ns, p2d to 99 ns, q1 and q2 the same) and the boosted
* lines of the modulator. Two transfers of opposite inputs (+-0.3 V, cycles 1 and 2) and their
* difference: offsets and charge injection that do not follow the input cancel.
*   a1 = Cs1/Ci1 = -d(vs - vo) / d[(top - bottom) across Cs1], each over its transfer, differential;
*   a2 likewise for Cs2/Ci2; the summing node's own capacitance moves with vs alone (about 1/A of
*   vo) and is left out.
*   ff_x, ff_1, ff_2: the comparator input y (differential) over the input that moved it, x in
*   cycle 1, v1 in cycle 2, v2 in cycle 3, less cycle 4 with every input at zero.
.include cells/sampler.spice
.include cells/integrator.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Iref vdd ibias 10u
Xbias ibias vbp vbn vbcm vcmi vdd vss bias
Vp1 p1 0 PULSE(0 {vdd} 1n 0.3n 0.3n 46.7n 100n)
Vp1b p1b 0 PULSE({vdd} 0 1n 0.3n 0.3n 46.7n 100n)
Vp1d p1d 0 PULSE(0 {vdd} 1n 0.3n 0.3n 47.7n 100n)
Vp1db p1db 0 PULSE({vdd} 0 1n 0.3n 0.3n 47.7n 100n)
Vp2 p2 0 PULSE(0 {vdd} 51n 0.3n 0.3n 46.7n 100n)
Vp2b p2b 0 PULSE({vdd} 0 51n 0.3n 0.3n 46.7n 100n)
Vp2d p2d 0 PULSE(0 {vdd} 51n 0.3n 0.3n 47.7n 100n)
Vp2db p2db 0 PULSE({vdd} 0 51n 0.3n 0.3n 47.7n 100n)
Vq1 q1 0 PULSE(0 {vdd} 1n 0.3n 0.3n 46.7n 100n)
Vq1b q1b 0 PULSE({vdd} 0 1n 0.3n 0.3n 46.7n 100n)
Vq2 q2 0 PULSE(0 {vdd} 51n 0.3n 0.3n 46.7n 100n)
Vq2b q2b 0 PULSE({vdd} 0 51n 0.3n 0.3n 46.7n 100n)
* reset until the gap after p1 of cycle 1 (1.0 us), as rst_int's window W(0) ends
Vrst rsti 0 PWL(0 0 5n 0 5.3n {vdd} 1.0497u {vdd} 1.05u 0)
Ervb rstib 0 vol='{vdd} - v(rsti)'
* boosted lines as in the modulator
XBP1 p1d p1db vcm p1h vdd vss boost cb=110f
XBP2 p2d p2db vcm p2h vdd vss boost cb=120f
XBRS rsti rstib vcm rsth vdd vss boost cb=150f
* step 1 (sel low), the DAC held at d = 1
Vsel sel 0 0
Vselb selb 0 {vdd}
Vd d 0 {vdd}
Vdb db 0 0
* inputs: +0.3 V in cycle 1 (1.0 us), -0.3 V in cycle 2, changed in p2 while the input switch is open
Vx vx 0 PWL(0 0.3 1.06u 0.3 1.0602u -0.3)
Eip vinp 0 vol='v(vcm) + 0.5*v(vx)'
Ein vinn 0 vol='v(vcm) - 0.5*v(vx)'
Eap v1p 0 vol='v(vcm) + 0.5*v(vx)'
Ean v1n 0 vol='v(vcm) - 0.5*v(vx)'
Vsp shp 0 {vcm}
Vsn shn 0 {vcm}
XSAM vinp vinn shp shn vrefp vrefn vcmi vcm d db sel selb p1 p1b p1d p1db p2 p2b p2d p2db
+ xp xn s1p s1n vdd vss sampler
XI1 s1p s1n o1n o1p rsth rsti vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss integrator ci=3p
XI2IN v1p v1n vcmi p1 p1b p1h p1db p2 p2b p2h p2db s2p s2n vdd vss int2_in
XI2 s2p s2n o2n o2p rsth rsti vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss integrator ci=0.8p
* feed-forward sum on its own inputs: x in cycle 1, v1 in cycle 2, v2 in cycle 3, none in cycle 4
Vfx fx 0 PWL(0 0.3 1.06u 0.3 1.0602u 0)
Vf1 f1 0 PWL(0 0 1.06u 0 1.0602u 0.3 1.16u 0.3 1.1602u 0)
Vf2 f2 0 PWL(0 0 1.16u 0 1.1602u 0.3 1.26u 0.3 1.2602u 0)
Efxp fxp 0 vol='v(vcm) + 0.5*v(fx)'
Efxn fxn 0 vol='v(vcm) - 0.5*v(fx)'
Ef1p f1p 0 vol='v(vcm) + 0.5*v(f1)'
Ef1n f1n 0 vol='v(vcm) - 0.5*v(f1)'
Ef2p f2p 0 vol='v(vcm) + 0.5*v(f2)'
Ef2n f2n 0 vol='v(vcm) - 0.5*v(f2)'
XFF fxp fxn f1p f1n f2p f2n vcm p2h p2db p1h p1db yp yn vdd vss ffsum
Vpc pc 0 0
XCMP yp yn pc cq cqb vddd vss comp

.ic v(xi1.cmc)=0.3 v(xi2.cmc)=0.3
.save v(xp) v(xn) v(xsam.rpp) v(xsam.rpn) v(s1p) v(s1n) v(o1p) v(o1n)
.save v(xi2in.lpp) v(xi2in.lpn) v(xi2in.rpp) v(xi2in.rpn) v(s2p) v(s2n) v(o2p) v(o2n) v(yp) v(yn)
.tran 0.5n 1.4u 0 0.5n uic

.control
run
* A failed measure keeps its old value, so each is checked by the length test below.
let vxd = v(xp) - v(xn)
let vr1 = v(xsam.rpp) - v(xsam.rpn)
let vs1 = v(s1p) - v(s1n)
let vo1 = v(o1p) - v(o1n)
let vl2 = v(xi2in.lpp) - v(xi2in.lpn)
let vr2 = v(xi2in.rpp) - v(xi2in.rpn)
let vs2 = v(s2p) - v(s2n)
let vo2 = v(o2p) - v(o2n)
let yd = v(yp) - v(yn)
let ok = 1
foreach k 1 2
  let ta = 0.9e-6 + {$k}*1e-7 + 47.9e-9
  let tb = 0.9e-6 + {$k}*1e-7 + 97.9e-9
  set ta = "$&ta"
  set tb = "$&tb"
  meas tran xa find vxd at=$ta
  meas tran ra find vr1 at=$ta
  meas tran sa find vs1 at=$ta
  meas tran oa find vo1 at=$ta
  meas tran xb find vxd at=$tb
  meas tran sb find vs1 at=$tb
  meas tran ob find vo1 at=$tb
  meas tran la find vl2 at=$ta
  meas tran qa find vr2 at=$ta
  meas tran ua find vs2 at=$ta
  meas tran wa find vo2 at=$ta
  meas tran lb find vl2 at=$tb
  meas tran ub find vs2 at=$tb
  meas tran wb find vo2 at=$tb
  if length(xa) = 0 or length(xb) = 0 or length(sb) = 0 or length(ob) = 0 or length(wb) = 0
    let ok = 0
  end
  let n1 = (sb - ob) - (sa - oa)
  let d1 = (sb - xb) - (ra - xa)
  let n2 = (ub - wb) - (ua - wa)
  let d2 = (ub - lb) - (qa - la)
  set n1_{$k} = "$&n1"
  set d1_{$k} = "$&d1"
  set n2_{$k} = "$&n2"
  set d2_{$k} = "$&d2"
end
foreach k 1 2 3 4
  let ty = 0.9e-6 + {$k}*1e-7 + 47.9e-9
  set ty = "$&ty"
  meas tran y find yd at=$ty
  if length(y) = 0
    let ok = 0
  end
  set y_{$k} = "$&y"
end
if ok = 0
  echo ERROR: a measure of the ratios deck failed
  let a1 = unknown_vector_stops_the_run
end
let a1 = -($n1_1 - $n1_2)/($d1_1 - $d1_2)
let a2 = -($n2_1 - $n2_2)/($d2_1 - $d2_2)
let ff_x = ($y_1 - $y_4)/0.3
let ff_1 = ($y_2 - $y_4)/0.3
let ff_2 = ($y_3 - $y_4)/0.3
let transfer1_v = $d1_1 - $d1_2
let transfer2_v = $d2_1 - $d2_2
print a1 a2 ff_x ff_1 ff_2 transfer1_v transfer2_v
.endc
.end
