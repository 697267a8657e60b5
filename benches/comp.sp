Klastep comp bench: input offset and decision time of the StrongARM comparator

* Prints
*   offset_mv    input-referred offset: differential input (inp - inn) at which the decision flips,
*                the mean of the flip points of a slow up ramp and a slow down ramp
*                (0.1 mV a pc cycle, +-12 mV), so ramp lag and any memory cancel
*   hyst_mv      up-ramp flip point less down-ramp flip point (memory of the previous decision;
*                0 to +0.2 mV is the ramp resolution)
*   decision_ns  from pc rising (vddd/2) to q or qb crossing vddd/2, at 1 mV beyond the measured
*                offset, the worse of the two directions (each after a large opposite decision)
* The inputs come from ideal sources through 1 kohm into 400 fF per side, like the passive sum node.
* pc: 100 MHz (10 ns, 5 ns compare, 5 ns reset), 100 ps edges; q and qb loaded with 25 fF each
* (the DAC's d-switch gates, PMOS 8u and NMOS 4u at L 0.13u, about 20 fF, and the wire).
* Run 1 (mode 0) ramps the input; run 2 (mode 1) steps it by voff +- 1 mV with voff from run 1
* (the same circuit and mismatch: alter, no re-parse).

Vdd   vddd 0 {vddd}
Vss   vss  0 0
Vcm   cm   0 {vcm}
Vpc   pc   0 PULSE(0 {vddd} 5n 100p 100p 4.9n 10n)

* mode: 0 = ramp, 1 = steps; voff: offset added to the steps (set by alter after run 1)
Vmode mode 0 0
Voff  voff 0 0
* slow differential ramp: -12 mV at 50 ns, +12 mV at 2.45 us, -12 mV at 4.85 us (10 uV/ns)
Vramp vramp 0 PWL(0 -12m 50n -12m 2.45u 12m 4.85u -12m)
* steps, changing in mid-reset (10, 20, 30 ns): -50 mV, +1 mV, +50 mV, -1 mV (pc rises at 5, 15, 25, 35 ns)
Vstep vstep 0 PWL(0 -50m 9.9n -50m 10.1n 1m 19.9n 1m 20.1n 50m 29.9n 50m 30.1n -1m)
Bvd   vd   0 V = (1 - v(mode)) * v(vramp) + v(mode) * (v(vstep) + v(voff))
Bp    sp   0 V = v(cm) + 0.5 * v(vd)
Bn    sn   0 V = v(cm) - 0.5 * v(vd)
Rp    sp   inp 1k
Rn    sn   inn 1k
Cp    inp  0 400f
Cn    inn  0 400f

Xdut  inp inn pc q qb vddd vss comp
Cq    q    0 25f
Cqb   qb   0 25f

.ic v(q)=0 v(qb)={vddd}
.options method=gear reltol=1e-4
.save v(q) v(qb) v(pc) v(vd) v(vddd)

.control
set num_threads=1
* ---- run 1: offset from the up and down ramps
tran 0.5n 4.86u
let vh = v(vddd)[0] / 2
let vup = 1
let vdn = 1
meas tran vup find v(vd) when v(q)=$&vh rise=1 from=50n to=2.46u
meas tran vdn find v(vd) when v(q)=$&vh fall=1 from=2.45u to=4.86u
if (abs(vup) > 0.5) or (abs(vdn) > 0.5)
  echo ERROR: comp bench: no decision flip within the +-12 mV ramp, offset out of range
  quit 1
end
let offset_mv = 1000 * (vup + vdn) / 2
let hyst_mv = 1000 * (vup - vdn)
print offset_mv
print hyst_mv
* ---- run 2: decision time at offset +- 1 mV
let voffv = (vup + vdn) / 2
alter vmode dc = 1
alter voff dc = $&voffv
tran 10p 45n
let vh = v(vddd)[0] / 2
let tdq = -1
let tdqb = -1
meas tran tdq trig v(pc) val=$&vh rise=2 targ v(q) val=$&vh rise=1
meas tran tdqb trig v(pc) val=$&vh rise=4 targ v(qb) val=$&vh rise=1 td=30n
if (tdq <= 0) or (tdqb <= 0) or (tdq > 5n) or (tdqb > 5n)
  echo ERROR: comp bench: decision at 1 mV missing or beyond the 5 ns compare half
  quit 1
end
let decision_ns = 1e9 * tdq
if tdqb > tdq
  let decision_ns = 1e9 * tdqb
end
let decision_q_ns = 1e9 * tdq
let decision_qb_ns = 1e9 * tdqb
print decision_ns
print decision_q_ns
print decision_qb_ns
.endc

.end
