Klastep resh: held error, droop from an operating point and from power-up, gain at every trim code, settling into step 2's load
* Cycle c starts at c x 100 ns; p1 ends 49.7 ns into it and a level window W(c) starts 51.4 ns
* into it, as the clock generator applies the levels; trkd falls tdl after trk, under the clock
* generator's least delay (0.92 ns, ff_hot). Input 0.4 V differential at vcm; code 8 but in the
* sweep.
*   trk W(4), gap W(5), hold W(6)..W(38): droop from the first p1 of hold (cycle 7) to cycle 39
*   trk W(39), gap W(40); trk W(41) on -0.4 V, gap W(42): the held sample
*   code j = 0..15: trk W(43 + 2j), hold W(44 + 2j), gain at the end of cycle 45 + 2j's p1
* Load as in step 2: Cs1 + ffsum x cap (1.6 pF a side, far plate at vcmi) on the output in each
* p1 of hold, at vrefp / vrefn in p2, behind ideal 200 Ohm switches.
.include cells/resh.spice

.param tdl=0.8e-9
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Iref vdd ibias 10u
Xbias ibias vbp vbn vbcm vcmi vdd vss bias
* phases: p1 (and q1) 1.5 to 49.7 ns of each cycle, p2 (and q2) 52.3 to 98.0 ns
Vq1 q1 0 pulse(0 {vdd} 1.5n 0.2n 0.2n 48n 100n)
Vq1b q1b 0 pulse({vdd} 0 1.5n 0.2n 0.2n 48n 100n)
Vq2 q2 0 pulse(0 {vdd} 52.3n 0.2n 0.2n 45.5n 100n)
Vq2b q2b 0 pulse({vdd} 0 52.3n 0.2n 0.2n 45.5n 100n)
Vp1 p1 0 pulse(0 {vdd} 1.5n 0.2n 0.2n 48n 100n)
Vp2 p2 0 pulse(0 {vdd} 52.3n 0.2n 0.2n 45.5n 100n)
* levels: each is the sum of its windows up to W(42) (pwl) and the code sweep's (pulse, 200 ns)
Vtrk1 trk trk_s pwl(0 0 451.4n 0 451.7n {vdd} 551.4n {vdd} 551.7n 0 3951.4n 0 3951.7n {vdd}
+ 4051.4n {vdd} 4051.7n 0 4151.4n 0 4151.7n {vdd} 4251.4n {vdd} 4251.7n 0)
Vtrk2 trk_s 0 pulse(0 {vdd} 4351.4n 0.3n 0.3n 99.7n 200n)
Vtrkb1 trkb trkb_s pwl(0 {vdd} 451.4n {vdd} 451.7n 0 551.4n 0 551.7n {vdd} 3951.4n {vdd} 3951.7n 0
+ 4051.4n 0 4051.7n {vdd} 4151.4n {vdd} 4151.7n 0 4251.4n 0 4251.7n {vdd})
Vtrkb2 trkb_s 0 pulse(0 {-vdd} 4351.4n 0.3n 0.3n 99.7n 200n)
Vtrkd1 trkd trkd_s pwl(0 0 451.4n 0 451.7n {vdd} {551.4e-9 + tdl} {vdd} {551.7e-9 + tdl} 0
+ 3951.4n 0 3951.7n {vdd} {4051.4e-9 + tdl} {vdd} {4051.7e-9 + tdl} 0
+ 4100n 0 4100.3n {vdd} 4140n {vdd} 4140.3n 0
+ 4151.4n 0 4151.7n {vdd} {4251.4e-9 + tdl} {vdd} {4251.7e-9 + tdl} 0
+ 4300n 0 4300.3n {vdd} 4340n {vdd} 4340.3n 0)
Vtrkd2 trkd_s 0 pulse(0 {vdd} 4351.4n 0.3n 0.3n {99.7e-9 + tdl} 200n)
Vtrkdb1 trkdb trkdb_s pwl(0 {vdd} 451.4n {vdd} 451.7n 0 {551.4e-9 + tdl} 0 {551.7e-9 + tdl} {vdd}
+ 3951.4n {vdd} 3951.7n 0 {4051.4e-9 + tdl} 0 {4051.7e-9 + tdl} {vdd}
+ 4100n {vdd} 4100.3n 0 4140n 0 4140.3n {vdd}
+ 4151.4n {vdd} 4151.7n 0 {4251.4e-9 + tdl} 0 {4251.7e-9 + tdl} {vdd}
+ 4300n {vdd} 4300.3n 0 4340n 0 4340.3n {vdd})
Vtrkdb2 trkdb_s 0 pulse(0 {-vdd} 4351.4n 0.3n 0.3n {99.7e-9 + tdl} 200n)
* rsti (the sequencer's rst_int): high in idle until trk's first window, and in hold's first
* window, as rst_int in W(32) of a conversion
Vrsti rsti 0 pwl(0 {vdd} 451.4n {vdd} 451.7n 0 651.4n 0 651.7n {vdd} 751.4n {vdd} 751.7n 0)
Vhold1 hold hold_s pwl(0 0 651.4n 0 651.7n {vdd} 3951.4n {vdd} 3951.7n 0)
Vhold2 hold_s 0 pulse(0 {vdd} 4451.4n 0.3n 0.3n 99.7n 200n)
Vholdb1 holdb holdb_s pwl(0 {vdd} 651.4n {vdd} 651.7n 0 3951.4n 0 3951.7n {vdd})
Vholdb2 holdb_s 0 pulse(0 {-vdd} 4451.4n 0.3n 0.3n 99.7n 200n)
* trim bits: code 8, then code j from W(43 + 2j)
Vt0 tr0 0 pulse(0 {vdd} 4551.4n 0.2n 0.2n 199.8n 400n)
Vt1 tr1 0 pulse(0 {vdd} 4751.4n 0.2n 0.2n 399.8n 800n)
Vt2 tr2 0 pulse(0 {vdd} 5151.4n 0.2n 0.2n 799.8n 1600n)
Vt3 tr3 0 pwl(0 {vdd} 4351.4n {vdd} 4351.6n 0 5951.4n 0 5951.6n {vdd})
* held input 0.4 V differential, -0.4 V in W(41) and W(42)
Vinp inp 0 pwl(0 {vcm + 0.2} 4151.4n {vcm + 0.2} 4151.6n {vcm - 0.2} 4351.4n {vcm - 0.2}
+ 4351.6n {vcm + 0.2})
Vinn inn 0 pwl(0 {vcm - 0.2} 4151.4n {vcm - 0.2} 4151.6n {vcm + 0.2} 4351.4n {vcm + 0.2}
+ 4351.6n {vcm - 0.2})
XR inp inn outp outn tr0 tr1 tr2 tr3 vcmi vcm trk trkb trkd trkdb hold holdb rsti vbp vbn vbcm
+ q1 q1b q2 q2b vdd vss resh
* switched load: joins the output while p1 and hold are both high
.model swl sw vt={0.5*vdd} vh=0.05 ron=200 roff=1e12
S1p outp lp p1 holdb swl
S1n outn ln p1 holdb swl
S2p lp vrefp p2 0 swl
S2n ln vrefn p2 0 swl
XCLP lp vcmi cap_cmim w=32.6u l=32.6u
XCLN ln vcmi cap_cmim w=32.6u l=32.6u
* the load's plates (resh's idle latch is reset by rsti)
.ic v(lp)=0.925 v(ln)=0.175
.options method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(xr.gn) v(xr.gp) v(xr.hp) v(xr.hn) v(xr.c0p) v(xr.c0n)
+ v(xr.u3p) v(xr.u3n)

.control
set num_threads=1
* A failed measure keeps its old value, so each one starts at a mark that is checked after it.
* power-up (every node at 0 V but the load's plates), then the operating point
foreach run 1 2
  if $run = 1
    tran 0.5n 3.952u 0 1n uic
  else
    tran 0.5n 7.552u 0 1n
  end
  let vo = v(outp) - v(outn)
  * droop: the held output at the end of the first p1 of hold, and 3.2 us later
  let m = 1e9
  meas tran m find vo at=749.5n
  let vo_a = m
  let m = 1e9
  meas tran m find vo at=3949.5n
  let vo_b = m
  if (vo_a > 1e8) or (vo_b > 1e8)
    echo ERROR: resh bench: a measure of the held output failed
    quit 1
  end
  let drp = (vo_b - vo_a) * 1e3
  set drp$run = "$&drp"
end

* held sample: the top nodes' differential charge over Ch, Ct and the code-8 units,
* qd = sum of C (v(top) - v(bottom)), read as the input voltage -qd / (Ch + Ct), with the
* capacitances of the instances at the corner
let chp = @c.xr.xchp.c1[capacitance]
let chn = @c.xr.xchn.c1[capacitance]
let ctp = @c.xr.xct0p.c1[capacitance]
let ctn = @c.xr.xct0n.c1[capacitance]
let cup = @c.xr.xcu3p0.c1[capacitance] + @c.xr.xcu3p1.c1[capacitance] + @c.xr.xcu3p2.c1[capacitance]
let cup = cup + @c.xr.xcu3p3.c1[capacitance] + @c.xr.xcu3p4.c1[capacitance] + @c.xr.xcu3p5.c1[capacitance]
let cup = cup + @c.xr.xcu3p6.c1[capacitance] + @c.xr.xcu3p7.c1[capacitance]
let cun = @c.xr.xcu3n0.c1[capacitance] + @c.xr.xcu3n1.c1[capacitance] + @c.xr.xcu3n2.c1[capacitance]
let cun = cun + @c.xr.xcu3n3.c1[capacitance] + @c.xr.xcu3n4.c1[capacitance] + @c.xr.xcu3n5.c1[capacitance]
let cun = cun + @c.xr.xcu3n6.c1[capacitance] + @c.xr.xcu3n7.c1[capacitance]
if (chp < 0.5p) or (ctp < 50f) or (cup < 20f) or (chn < 0.5p) or (ctn < 50f) or (cun < 20f)
  echo ERROR: resh bench: capacitances not read
  quit 1
end
let ctot = (chp + ctp + cup + chn + ctn + cun) / 2
let qd = chp * (v(xr.gn) - v(xr.hp)) + ctp * (v(xr.gn) - v(xr.c0p)) + cup * (v(xr.u3p) - v(xr.c0p))
let qd = qd - chn * (v(xr.gp) - v(xr.hn)) - ctn * (v(xr.gp) - v(xr.c0n)) - cun * (v(xr.u3n) - v(xr.c0n))
let vgd = v(xr.gn) - v(xr.gp)
* The sum leaves out the top nodes' own capacitance (OTA input, switches), which holds part of
* their charge while they float: each gap closes the track switches again from 100 to 140 ns into
* its cycle, so the bottom plates are back at the input and the top nodes near their tracked level,
* and the step between the two instants gives that capacitance. The part of the change that turns
* with the input's sign is the held error, the rest an offset ("Klastep design notes", "Residue
* sample-and-hold").
let hsum = 0
let hdif = 0
let cpar = 0
foreach g 40 42
  let tt = $g * 100n + 51.3n
  let tgap = $g * 100n + 98n
  let tre = $g * 100n + 139n
  let m = 1e9
  meas tran m find qd at=$&tt
  let qtrk = m
  let m = 1e9
  meas tran m find qd at=$&tgap
  let qgap = m
  let m = 1e9
  meas tran m find vgd at=$&tgap
  let vgap = m
  let m = 1e9
  meas tran m find qd at=$&tre
  let qre = m
  let m = 1e9
  meas tran m find vgd at=$&tre
  let vre = m
  if (qtrk > 1e8) or (qgap > 1e8) or (vgap > 1e8) or (qre > 1e8) or (vre > 1e8)
    echo ERROR: resh bench: a measure of the held sample failed
    quit 1
  end
  if abs(vgap - vre) < 1m
    echo ERROR: resh bench: no step on the top nodes to read their capacitance from
    quit 1
  end
  let cp = (qre - qgap) / (vgap - vre)
  let vtrk = -qtrk / ctot
  let dv = -(qre + cp * vre) / ctot - vtrk
  if $g = 40
    let tracked_mv = vtrk * 1e3
    let hsum = hsum + dv
    let hdif = hdif + dv
    let vspan = vtrk
  else
    let hsum = hsum + dv
    let hdif = hdif - dv
    let vspan = vspan - vtrk
  end
  let cpar = cpar + cp / 2
end
let held_err_pct = 100 * hdif / vspan
let held_offset_mv = 1e3 * hsum / 2
let top_par_ff = cpar * 1e15

* settling: end of each p1 of hold against the end of the p2 before it, cycles 8..38
let settle_mv = 0
let k = 1
while k < 32
  let tp1 = 749.5n + k * 100n
  let tp2 = tp1 - 51.7n
  let m = 1e9
  meas tran m find vo at=$&tp1
  let va = m
  let m = 1e9
  meas tran m find vo at=$&tp2
  let vb = m
  if (va > 1e8) or (vb > 1e8)
    echo ERROR: resh bench: a settling measure failed
    quit 1
  end
  if abs(va - vb) * 1e3 > settle_mv
    let settle_mv = abs(va - vb) * 1e3
  end
  let k = k + 1
end

* gain at code j: end of the first p1 of hold W(44 + 2j)
let vi = v(inp) - v(inn)
let g = vector(16)
let j = 0
while j < 16
  let tg = 4549.5n + j * 200n
  let m = 1e9
  meas tran m find vo at=$&tg
  let va = m
  let m = 1e9
  meas tran m find vi at=$&tg
  let vb = m
  if (va > 1e8) or (vb > 1e8)
    echo ERROR: resh bench: a gain measure failed
    quit 1
  end
  let g[j] = va / vb
  let j = j + 1
end
* steps between adjacent codes, in % of the gain
let step_min_pct = 1e3
let step_max_pct = -1e3
let j = 0
while j < 15
  let s = 100 * (g[j + 1] - g[j]) / g[j]
  if s < step_min_pct
    let step_min_pct = s
  end
  if s > step_max_pct
    let step_max_pct = s
  end
  let j = j + 1
end

* figures
let droop_pu_mv = $drp1
let droop_op_mv = $drp2
let droop_mv = abs(droop_op_mv)
if abs(droop_pu_mv) > droop_mv
  let droop_mv = abs(droop_pu_mv)
end
print tracked_mv held_err_pct held_offset_mv top_par_ff
print droop_mv droop_op_mv droop_pu_mv settle_mv
let gain_c0 = g[0]
let gain_c1 = g[1]
let gain_c2 = g[2]
let gain_c3 = g[3]
let gain_c4 = g[4]
let gain_c5 = g[5]
let gain_c6 = g[6]
let gain_c7 = g[7]
let gain_c8 = g[8]
let gain_c9 = g[9]
let gain_c10 = g[10]
let gain_c11 = g[11]
let gain_c12 = g[12]
let gain_c13 = g[13]
let gain_c14 = g[14]
let gain_c15 = g[15]
print gain_c0 gain_c1 gain_c2 gain_c3 gain_c4 gain_c5 gain_c6 gain_c7
print gain_c8 gain_c9 gain_c10 gain_c11 gain_c12 gain_c13 gain_c14 gain_c15
print step_min_pct step_max_pct
.endc
.end
