Klastep clkgen bench: non-overlap, pc timing, delayed phases, gating, retimed levels and the late trk

* clk 10 MHz, 200 ps edges, rising edges R(k) at 10 ns + k x 100 ns. The sequencer's levels change
* 3 ns after R(k) (200 ps edges). run L(k) for k = 0..13: 0 1 1 1 0 1 0 0 1 1 0 0 0 0, so p1 and p2
* of cycles 2 3 4 6 9 10 must come whole (6 pulses each) and nothing else; the single-cycle high
* (k = 5) and low (k = 4) and the power-up with run low test the gating.
* Loads: the gates each output drives in the channel (cells/*.spice) at 1.3 fF/um of gate width
* (sg13_lv, L = 0.13 um), times 1.5, plus 30 fF of wire, rounded up: p1 p2 100 fF, p1b 60, p2b 70,
* p1d p2d 40, p1db p2db 50, pc 50, q1 q2 40, q1b q2b 60, rsti 60, rstib 50, trk 60, trkb 90,
* hold 140, holdb 200 fF (hold also selects step 2's input), trk 60, trkb 40, trkd 40, trkdb 90 fF.
* The retiming latches start defined (.ic, uic) at 0: no reset port.
* Prints (all edges at vddd/2):
*   gap_min_ns, gap_max_ns  non-overlap p1 fall -> p2 rise and p2 fall -> p1 rise, over all pairs
*   qgap_min_ns, qgap_max_ns  the same for q1, q2
*   pc_delay_ns             p1 fall -> pc rise (least); pc_to_p1_ns: pc fall -> next p1 rise (least)
*   p1d_delay_min/max_ns, p2d_delay_min/max_ns   p1 fall -> p1d fall, p2 fall -> p2d fall
*   dgap_min_ns             p1d fall -> p2 rise and p2d fall -> p1 rise (least; > 0: no overlap)
*   cut_pulses              p1, p2, p1d, p2d, pc pulses shorter than 40 ns (must be 0)
*   count_err               |pulses - 6| summed over p1, p2, p1d, p2d, pc (must be 0)
*   trkd_delay_ns           trk fall -> trkd fall; trkd_rise_ns: trkd rise less trk rise
*   lvl_after_p1_ns         least time from the last q1 fall to a level edge (rsti trk hold)
*   lvl_before_p2_ns        least time from a level edge to the next q2 rise
*   lvl_close_ns            clk rise -> pce fall (latest): the level latches are closed, and the
*                           sequencer's levels may change after it
*   edge_max_ns             slowest 10-90 % edge of p1, p2 (rise and fall, first pulse)
*   power_uw                vddd power over cycles 1 to 12 (run toggling, all loads driven)

Vdd   vddd 0 {vddd}
Vss   vss  0 0
Vclk  clk  0 PULSE(0 {vddd} 10n 200p 200p 49.8n 100n)
Vrun  run  0 PWL(0n 0 113n 0 113.2n {vddd} 413n {vddd} 413.2n 0 513n 0 513.2n {vddd} 613n {vddd} 613.2n 0 813n 0 813.2n {vddd} 1013n {vddd} 1013.2n 0)
Vrst  rsti_in 0 PWL(0n 0 213n 0 213.2n {vddd} 313n {vddd} 313.2n 0 613n 0 613.2n {vddd} 913n {vddd} 913.2n 0)
Vtrk  trk_in  0 PWL(0n 0 113n 0 113.2n {vddd} 513n {vddd} 513.2n 0)
Vhold hold_in 0 PWL(0n 0 513n 0 513.2n {vddd} 813n {vddd} 813.2n 0)

Xdut clk run rsti_in trk_in hold_in p1 p1b p1d p1db p2 p2b p2d p2db pc q1 q1b q2 q2b
+ rsti rstib trk trkb hold holdb trkd trkdb vddd vss clkgen

C1  p1    0 100f
C2  p1b   0 60f
C3  p1d   0 40f
C4  p1db  0 50f
C5  p2    0 100f
C6  p2b   0 70f
C7  p2d   0 40f
C8  p2db  0 50f
C9  pc    0 50f
C10 q1    0 40f
C11 q1b   0 60f
C12 q2    0 40f
C13 q2b   0 60f
C14 rsti  0 60f
C15 rstib 0 50f
C16 trk   0 60f
C17 trkb  0 40f
C18 hold  0 140f
C19 holdb 0 200f
C20 trkd  0 40f
C21 trkdb 0 90f

* defined start of the retiming latches (all levels 0, run 0)
.ic v(xdut.ram)=0 v(xdut.run_ab)={vddd} v(xdut.rbm)={vddd} v(xdut.run_b)=0 v(xdut.run_bb)={vddd}
+ v(xdut.rsm)=0 v(rstib)={vddd} v(rsti)=0 v(xdut.trm)=0 v(trkb)={vddd} v(trk)=0
+ v(xdut.hom)=0 v(holdb)={vddd} v(hold)=0

.options method=gear reltol=1e-4
.save i(vdd) v(vddd) v(clk) v(xdut.pce) v(p1) v(p2) v(pc) v(p1d) v(p2d) v(q1) v(q2) v(rsti) v(trk)
+ v(hold) v(trkd)

.control
set num_threads=1
* uic: start from the .ic latch states with every other node at 0 (a supply switched on at t = 0);
* the operating point fails at ss_cold and would leave the latches undefined (kit-notes)
tran 1n 1.32u uic
let vh = v(vddd)[0] / 2
let n = length(time)
let tt = time
* ---- edges of each signal at vh, interpolated: r_SIG, f_SIG (up to 40), nr_SIG, nf_SIG
let pce = v(xdut.pce)
foreach sig clk pce p1 p2 pc p1d p2d q1 q2 rsti trk hold trkd
  let x = v($sig)
  let rr = vector(40) * 0
  let ff = vector(40) * 0
  let nr = 0
  let nf = 0
  let i = 1
  while i < n
    if (x[i] > vh) and (x[i-1] <= vh) and (nr < 40)
      let rr[nr] = tt[i-1] + (vh - x[i-1]) * (tt[i] - tt[i-1]) / (x[i] - x[i-1])
      let nr = nr + 1
    end
    if (x[i] <= vh) and (x[i-1] > vh) and (nf < 40)
      let ff[nf] = tt[i-1] + (vh - x[i-1]) * (tt[i] - tt[i-1]) / (x[i] - x[i-1])
      let nf = nf + 1
    end
    let i = i + 1
  end
  let r_$sig = rr
  let f_$sig = ff
  let nr_$sig = nr
  let nf_$sig = nf
end
* ---- pulse widths and counts
let cut_pulses = 0
let count_err = 0
foreach sig p1 p2 p1d p2d pc
  let rr = r_$sig
  let ff = f_$sig
  let count_err = count_err + abs(nr_$sig - 6) + abs(nf_$sig - nr_$sig)
  let j = 0
  while j < nr_$sig
    if j < nf_$sig
      if ff[j] - rr[j] < 40n
        let cut_pulses = cut_pulses + 1
      end
    end
    let j = j + 1
  end
end
* ---- for each b edge, b less the latest a edge before it (pairs closer than 20 ns): dmin, dmax in ns
* 1: p1 fall -> p2 rise, 2: p2 fall -> p1 rise, 3: q1 fall -> q2 rise, 4: q2 fall -> q1 rise,
* 5: p1 fall -> pc rise, 6: p1 fall -> p1d fall, 7: p2 fall -> p2d fall, 8: p1d fall -> p2 rise,
* 9: p2d fall -> p1 rise, 10: pc fall -> p1 rise, 11: trk fall -> trkd fall,
* 12: clk rise -> pce fall
* pce's fall at vddd/2 is the close: a level starting to change after it moves no latch node
let dmin = vector(13) * 0 + 1e3
let dmax = vector(13) * 0 - 1
foreach code 1 2 3 4 5 6 7 8 9 10 11 12
  if $code = 1
    let a = f_p1
    let na = nf_p1
    let b = r_p2
    let nb = nr_p2
  end
  if $code = 2
    let a = f_p2
    let na = nf_p2
    let b = r_p1
    let nb = nr_p1
  end
  if $code = 3
    let a = f_q1
    let na = nf_q1
    let b = r_q2
    let nb = nr_q2
  end
  if $code = 4
    let a = f_q2
    let na = nf_q2
    let b = r_q1
    let nb = nr_q1
  end
  if $code = 5
    let a = f_p1
    let na = nf_p1
    let b = r_pc
    let nb = nr_pc
  end
  if $code = 6
    let a = f_p1
    let na = nf_p1
    let b = f_p1d
    let nb = nf_p1d
  end
  if $code = 7
    let a = f_p2
    let na = nf_p2
    let b = f_p2d
    let nb = nf_p2d
  end
  if $code = 8
    let a = f_p1d
    let na = nf_p1d
    let b = r_p2
    let nb = nr_p2
  end
  if $code = 9
    let a = f_p2d
    let na = nf_p2d
    let b = r_p1
    let nb = nr_p1
  end
  if $code = 10
    let a = f_pc
    let na = nf_pc
    let b = r_p1
    let nb = nr_p1
  end
  if $code = 11
    let a = f_trk
    let na = nf_trk
    let b = f_trkd
    let nb = nf_trkd
  end
  if $code = 12
    let a = r_clk
    let na = nr_clk
    let b = f_pce
    let nb = nf_pce
  end
  let j = 0
  while j < nb
    let best = 1
    let k = 0
    while k < na
      let d = b[j] - a[k]
      if (d > 0) and (d < best)
        let best = d
      end
      let k = k + 1
    end
    if best < 20n
      let dn = best * 1e9
      if dn < dmin[$code]
        let dmin[$code] = dn
      end
      if dn > dmax[$code]
        let dmax[$code] = dn
      end
    end
    let j = j + 1
  end
end
let gap_min_ns = dmin[1]
if dmin[2] < gap_min_ns
  let gap_min_ns = dmin[2]
end
let gap_max_ns = dmax[1]
if dmax[2] > gap_max_ns
  let gap_max_ns = dmax[2]
end
let qgap_min_ns = dmin[3]
if dmin[4] < qgap_min_ns
  let qgap_min_ns = dmin[4]
end
let qgap_max_ns = dmax[3]
if dmax[4] > qgap_max_ns
  let qgap_max_ns = dmax[4]
end
let pc_delay_ns = dmin[5]
let p1d_delay_min_ns = dmin[6]
let p1d_delay_max_ns = dmax[6]
let p2d_delay_min_ns = dmin[7]
let p2d_delay_max_ns = dmax[7]
let dgap_min_ns = dmin[8]
if dmin[9] < dgap_min_ns
  let dgap_min_ns = dmin[9]
end
let pc_to_p1_ns = dmin[10]
let trkd_delay_ns = dmin[11]
let lvl_close_ns = dmax[12]
let dmiss = 0
foreach code 1 2 3 4 5 6 7 8 9 10 11 12
  if dmax[$code] < 0
    let dmiss = dmiss + 1
  end
end
* trkd rises with trk (either may lead by a gate): one pulse each
if (nr_trk <> 1) or (nr_trkd <> 1) or (nf_trkd <> 1)
  let dmiss = dmiss + 1
end
let rtrk = r_trk
let rtrkd = r_trkd
let trkd_rise_ns = 1e9 * (rtrkd[0] - rtrk[0])
* ---- level edges: time from the latest q1 fall before, and to the next q2 rise after
let lvl_after_p1_ns = 1e3
let lvl_before_p2_ns = 1e3
let nlvl = 0
foreach sig rsti trk hold
  foreach dir 1 2
    if $dir = 1
      let e = r_$sig
      let nev = nr_$sig
    end
    if $dir = 2
      let e = f_$sig
      let nev = nf_$sig
    end
    let j = 0
    while j < nev
      let best = 1
      let best2 = 1
      let k = 0
      while k < nf_q1
        let d = e[j] - f_q1[k]
        if (d > 0) and (d < best)
          let best = d
        end
        let k = k + 1
      end
      let k = 0
      while k < nr_q2
        let d = r_q2[k] - e[j]
        if (d > 0) and (d < best2)
          let best2 = d
        end
        let k = k + 1
      end
      if best * 1e9 < lvl_after_p1_ns
        let lvl_after_p1_ns = best * 1e9
      end
      if best2 * 1e9 < lvl_before_p2_ns
        let lvl_before_p2_ns = best2 * 1e9
      end
      let nlvl = nlvl + 1
      let j = j + 1
    end
  end
end

* ---- edges 10-90 % of the first p1 and p2 pulses
let v10 = 0.1 * v(vddd)[0]
let v90 = 0.9 * v(vddd)[0]
let e1r = -1
let e1f = -1
let e2r = -1
let e2f = -1
meas tran e1r trig v(p1) val=$&v10 rise=1 td=150n targ v(p1) val=$&v90 rise=1 td=150n
meas tran e1f trig v(p1) val=$&v90 fall=1 td=150n targ v(p1) val=$&v10 fall=1 td=150n
meas tran e2r trig v(p2) val=$&v10 rise=1 td=150n targ v(p2) val=$&v90 rise=1 td=150n
meas tran e2f trig v(p2) val=$&v90 fall=1 td=150n targ v(p2) val=$&v10 fall=1 td=150n
let edge_max_ns = 1e9 * e1r
if 1e9 * e1f > edge_max_ns
  let edge_max_ns = 1e9 * e1f
end
if 1e9 * e2r > edge_max_ns
  let edge_max_ns = 1e9 * e2r
end
if 1e9 * e2f > edge_max_ns
  let edge_max_ns = 1e9 * e2f
end
* ---- supply power
let iavg = 1
meas tran iavg avg i(vdd) from=110n to=1310n
let power_uw = -1e6 * iavg * v(vddd)[0]
* ---- every figure must come from measured edges
if (dmiss > 0) or (nlvl < 8) or (iavg >= 0) or (e1r <= 0) or (e1f <= 0) or (e2r <= 0) or (e2f <= 0)
  echo ERROR: clkgen bench: an edge or delay could not be measured
  quit 1
end
print gap_min_ns
print gap_max_ns
print qgap_min_ns
print qgap_max_ns
print pc_delay_ns
print pc_to_p1_ns
print p1d_delay_min_ns
print p1d_delay_max_ns
print p2d_delay_min_ns
print p2d_delay_max_ns
print trkd_delay_ns
print trkd_rise_ns
print dgap_min_ns
print cut_pulses
print count_err
print lvl_after_p1_ns
print lvl_before_p2_ns
print lvl_close_ns
print edge_max_ns
print power_uw
.endc

.end
