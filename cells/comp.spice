* comp: Klastep decision comparator, StrongARM latch + NAND SR latch, on vddd.
*
* Ports: inp inn pc q qb vddd vss
*   inp, inn  differential input from the passive feed-forward sum node (about 400 fF each side),
*             common mode vcm = 0.55 V, differential up to about +-0.3 V
*   pc        comparator clock: high = compare, low = reset (StrongARM outputs precharged high)
*   q, qb     decision, q = 1 when inp > inn; held by the NAND SR latch while pc is low
*   vddd vss  digital supply and ground (NMOS bulks to vss, PMOS bulks to vddd)
*
* StrongARM: NMOS input pair (m1, m2) on a clocked tail (m0), NMOS cross-coupled pair (m3, m4)
* stacked on the input drains di1, di2, PMOS cross-coupled pair (m5, m6). On pc low two PMOS
* precharge the outputs (om, op) to vddd; the cross-coupled NMOS, their gates then high, pull the
* input-pair drains di1, di2 up to vddd less a threshold, so every decision starts from the same
* symmetric state (no memory, no hysteresis) and the kickback is nearly all common mode. The
* drains have no precharge devices of their own: without them the hysteresis stays at the
* bench's 0.1 mV resolution and the decision at 1 mV is 1.33 ns at ss_cold and 1.40 ns at ss_hot
* (1.42 ns at ss_hot with them). inp > inn discharges om first: om low, op high.
* Set/reset decoding: sb = NAND(INV(om), op) is low only when om is low AND op is high, rb the
* mirror; the inverter trips low (0.43 to 0.48 V) and the NAND's op input high (0.58 to 0.80 V), so while
* om and op fall together (common-mode discharge before regeneration, deepest for inputs near the
* threshold) neither sb nor rb goes low and q, qb never glitch. (Inverters alone on om, op let sb
* and rb fall together and pulsed q and qb both high for 0.2 ns at a 0.5 mV input.) The gates on
* om and op see only the other side's inverter, which is low in every reset, and the bottom of a
* NAND stack: their load does not depend on q, so there is no memory of the previous decision (with
* om, op wired straight to the SR latch, a 1 mV input after a -50 mV decision came out wrong).
* SR latch: active-low inputs, q = NAND(sb, qb), qb = NAND(rb, q). Both inputs high during reset:
* the latch holds.
* Offset: the input pair carries the matching: W*L = 14.4 um^2 a device, 3.9 mV um / sqrt(14.4)
* = 1.03 mV a device, 1.45 mV for the pair. A 10 mV Vt shift in a latch device moves the input-
* referred offset by 2.0 mV (NMOS m3, m4) and 0.9 mV (PMOS m5, m6): shares of 0.64 and 0.37 mV at
* their sizes; 1.6 mV expected in all. Measured: 1.34 mV sigma (mean -1.39 mV, rms 1.88 mV) over 10
* fixed seeds at tt (benches/comp.sp) with the drains' precharge devices; without them 1.71 mV
* (mean -1.50 mV, rms 2.21 mV), within DR-3's 2.5 mV; the drains now start a threshold of the
* cross-coupled NMOS below vddd, which their mismatch moves. A single PMOS equalising di1 and di2
* in reset gave 1.93 mV and was dropped.
* Decision at 1 mV: 0.88 ns tt, 1.33 ns ss_cold. Kickback on a floating 400 fF node (1 mV input,
* tt, measured with the drains' precharge devices in place): common mode falls about 84 mV during
* the compare (tail and drain swings through the pair's gate capacitance); the differential input
* shrinks from 1.0 to 0.78 mV before the decision (charge sharing, no sign change) and is left
* within 0.2 mV of its value; the sum node is reset every p1.

.subckt comp inp inn pc q qb vddd vss
* tail switch
* W/L 8u/0.13u: low on-resistance so the pair's sources fall fast (decision speed)
XM0  tail pc  vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=4
* input pair
* W/L 24u/0.6u: WL 14.4 um^2 for offset (DR-3: 1.45 mV for the pair); wide for gm at the 0.55 V common mode
XM1  di1  inp tail vss  sg13_lv_nmos w=24u  l=0.6u  ng=12
* W/L 24u/0.6u: matched to XM1
XM2  di2  inn tail vss  sg13_lv_nmos w=24u  l=0.6u  ng=12
* cross-coupled NMOS on the input drains
* W/L 6u/0.5u: regeneration gm; WL 3 um^2 for matching: its Vt offset reaches the input x0.19 (3.2 mV -> 0.6 mV)
XM3  om   op  di1  vss  sg13_lv_nmos w=6u   l=0.5u  ng=3
* W/L 6u/0.5u: matched to XM3
XM4  op   om  di2  vss  sg13_lv_nmos w=6u   l=0.5u  ng=3
* cross-coupled PMOS
* W/L 3u/0.2u: pulls the winning side to vddd; its Vt offset reaches the input x0.09 (4 mV -> 0.37 mV)
XM5  om   op  vddd vddd sg13_lv_pmos w=3u   l=0.2u  ng=2
* W/L 3u/0.2u: matched to XM5
XM6  op   om  vddd vddd sg13_lv_pmos w=3u   l=0.2u  ng=2
* precharge (pc low)
* W/L 1u/0.13u: resets om to vddd within the 50 ns reset half
XM7  om   pc  vddd vddd sg13_lv_pmos w=1u   l=0.13u ng=1
* W/L 1u/0.13u: resets op, same as XM7
XM8  op   pc  vddd vddd sg13_lv_pmos w=1u   l=0.13u ng=1
* set/reset decoding: sb = NAND(omb, op) with omb = INV(om), rb = NAND(opb, om) with opb = INV(op)
* W/L 2u/0.13u NMOS, 0.3u/0.13u PMOS: low switching threshold (0.43 to 0.48 V over the corners): omb rises only when om is well down
XM19 omb  om  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XM20 omb  om  vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
* W/L 2u/0.13u, 0.3u/0.13u: mirror of XM19, XM20 on op
XM21 opb  op  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XM22 opb  op  vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
* NAND sb: W/L 0.5u/0.13u NMOS (series), 3u/0.13u PMOS: high threshold on op (0.58 to 0.80 V); op at the
* stack bottom (source at vss), so its load is the same in every state
XM23 sb   omb nsb  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XM24 nsb  op  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XM25 sb   omb vddd vddd sg13_lv_pmos w=3u   l=0.13u ng=1
XM26 sb   op  vddd vddd sg13_lv_pmos w=3u   l=0.13u ng=1
* NAND rb: mirror of XM23..XM26
XM27 rb   opb nrb  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XM28 nrb  om  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XM29 rb   opb vddd vddd sg13_lv_pmos w=3u   l=0.13u ng=1
XM30 rb   om  vddd vddd sg13_lv_pmos w=3u   l=0.13u ng=1
* NAND SR latch: q = NAND(sb, qb), qb = NAND(rb, q)
* W/L 2u/0.13u: q rise into the DAC drivers and logic input
XM11 q    sb  vddd vddd sg13_lv_pmos w=2u   l=0.13u ng=1
* W/L 2u/0.13u: as XM11
XM12 q    qb  vddd vddd sg13_lv_pmos w=2u   l=0.13u ng=1
* W/L 2u/0.13u: series pair, twice the unit NMOS for a symmetric fall
XM13 q    qb  nq   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
* W/L 2u/0.13u: as XM13
XM14 nq   sb  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
* W/L 2u/0.13u: mirror of XM11
XM15 qb   rb  vddd vddd sg13_lv_pmos w=2u   l=0.13u ng=1
* W/L 2u/0.13u: mirror of XM12
XM16 qb   q   vddd vddd sg13_lv_pmos w=2u   l=0.13u ng=1
* W/L 2u/0.13u: mirror of XM13
XM17 qb   q   nqb  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
* W/L 2u/0.13u: mirror of XM14
XM18 nqb  rb  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
.ends comp
