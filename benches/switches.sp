Klastep switches: settling of every switch class in its phase and the gate stress of every switch device
* Each class in its real load with ideal phases at the corner's supply and temperature (R3-3, R3-10).
* Phases (period 100 ns, 0.3 ns edges, as clkgen gives them): p1 1..48 ns, p1d 1..49, p2 51..98,
* p2d 51..99; q1, q2 as p1, p2. The window levels (rsti, trk, hold, sel) change 1.4 ns after p1 falls.
* Boosted lines as in the channel: p1h, p2h, rsth from boost cells on vcm (cells/modulator.spice);
* the sampler's mux line and resh's trk and hold lines inside those cells.
* Parts (one transient of 3.6 us):
*   front end, cycles 10..15: sampler (bootstrapped input, boosted step-2 mux, DAC), int2_in and
*     ffsum with ideal integrators behind INT1's and INT2's summing nodes and a 20 fF comparator
*     load. Cycle 10 is step 1 (x = +0.6 V from 500 ohm); cycles 11..15 are step 2 with the mux
*     closing on xp left at vrefn or vrefp by the DAC: shp/shn 0.85/0.25, 0.25/0.85, 0.65/0.45,
*     0.45/0.65, 0.65/0.45. v1 (ideal sources) is +-0.55 V (0.825/0.275, the largest |v1|), v2 +-0.5 V,
*     both of the sign of x, so the sum node moves by about 0.27 V a side.
*   integrators: INT1 (Ci 3 pF, Cs1 1.5 pF, load 0.6 pF) and INT2 (Ci 0.8 pF, Cs2 0.4 pF, load
*     0.1 pF) with their OTA, CMFB and the boosted reset line; reset until 1.05 us, a step that
*     leaves 0.55 V of differential state (outputs 0.825/0.275 V), then one reset window 1.45..1.55 us.
*     rsti rises at 5 ns, so the boost cell starts from its off state as in the channel.
*   resh (code 8, load 1.6 pF a side to vcmi): tracks -0.5 V, holds it from 0.65 us, idles (output
*     short), then tracks +0.5 V in one window 2.05..2.15 us (Ch starts from the held output, the
*     largest step), a gap window, holds from 2.25 us, idles again from 3.05 us.
* Errors, in % of the step each switch had to make in its phase (residual over initial difference),
* differential where the charge that sets the conversion is differential (mux, int2_in, integrators,
* resh); a common-mode part (the plates' right side at vcmi, which moves after each kick) is left out:
*   err_mux_pct      xp - xn against shp - shn when p1 falls (the sampling instant)
*   err_i2s_pct      int2_in left plates (lpp - lpn) against v1 when p1 falls
*   err_i2short_pct  int2_in left plates apart when p2 falls
*   err_rst1_pct, err_rst2_pct  INT1's and INT2's differential output left after the reset window
*   err_trk_pct      resh's Ch and Ct bottom plates (p - n) against the input at the end of the trk window
*   err_flip_pct     resh's output at the end of step 2's first p1 (2.348 us) against its final value
*   err_ct_pct       resh's Ct bottom plates apart (both go to vcm) at that instant
*   err_shshort_pct  resh's differential output 0.5 us after its output short closes
*   err_ffp1_pct     ffsum input plates against x, v1, v2 when p1 falls (the plates let go about
*                    1.3 ns later, on p1h, after the right plates' charge has kicked xp, xn in common mode)
*   err_ffrst_pct    ffsum input plates and sum nodes against vcm just before p2d falls
*   err_cmfb_pct     CMFB sampling caps (top plates) against the output (q2) and vcm (q1) at the
*                    end of the phases after INT1's and INT2's step
*   err_signal_pct   the largest of the 0.05% classes; err_cm_pct the largest of the 1% classes
* Stress: vg_<class>_v is the largest |Vgs| or |Vgd| of any device of the class over the whole
* transient (boost: the six boost cells; mux; sampler: DAC and right plates; int2in; ffsum; intrst:
* the integrators' reset switches and the OTA's rst device; cmfb; resh); vg_max_v the largest,
* vg_margin_v = vdd + 0.1 V - vg_max_v. The bootstrapped input switches have their own bench.
* line_p1h_v .. line_holdh_v: the high level of each boosted line.
* Operating point: every phase and level is low at t = 0, so the boost cells start in their off
* state (a boost cell whose phase is high at the operating point has no defined charge).
.include cells/bootsw.spice
.include cells/boost.spice
.include cells/sampler.spice
.include cells/int2_in.spice
.include cells/ffsum.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/integrator.spice
.include cells/resh.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Iref vdd ibias 10u
Xbias ibias vbp vbn vbcm vcmi vdd vss bias

* ---- phases ----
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
* window levels
Vrst rsti 0 PWL(0 0 5n 0 5.3n {vdd} 1.0514u {vdd} 1.0517u 0 1.4514u 0 1.4517u {vdd} 1.5514u {vdd} 1.5517u 0)
Vrstb rstib 0 PWL(0 {vdd} 5n {vdd} 5.3n 0 1.0514u 0 1.0517u {vdd} 1.4514u {vdd} 1.4517u 0 1.5514u 0 1.5517u {vdd})
Vtrk trk 0 PWL(0 0 0.1514u 0 0.1517u {vdd} 0.5514u {vdd} 0.5517u 0 2.0514u 0 2.0517u {vdd} 2.1514u {vdd} 2.1517u 0)
Vtrkb trkb 0 PWL(0 {vdd} 0.1514u {vdd} 0.1517u 0 0.5514u 0 0.5517u {vdd} 2.0514u {vdd} 2.0517u 0 2.1514u 0 2.1517u {vdd})
* trkd, trkdb: the late copy of trk for resh's track switches, its fall 1 ns after trk's
Vtrkd trkd 0 PWL(0 0 0.1514u 0 0.1517u {vdd} 0.5524u {vdd} 0.5527u 0 2.0514u 0 2.0517u {vdd} 2.1524u {vdd} 2.1527u 0)
Vtrkdb trkdb 0 PWL(0 {vdd} 0.1514u {vdd} 0.1517u 0 0.5524u 0 0.5527u {vdd} 2.0514u {vdd} 2.0517u 0 2.1524u 0 2.1527u {vdd})
Vhold hold 0 PWL(0 0 0.6514u 0 0.6517u {vdd} 1.4514u {vdd} 1.4517u 0 2.2514u 0 2.2517u {vdd} 3.0514u {vdd} 3.0517u 0)
Vholdb holdb 0 PWL(0 {vdd} 0.6514u {vdd} 0.6517u 0 1.4514u 0 1.4517u {vdd} 2.2514u {vdd} 2.2517u 0 3.0514u 0 3.0517u {vdd})
Vsel sel 0 PWL(0 0 1.0495u 0 1.0498u {vdd})
Vselb selb 0 PWL(0 {vdd} 1.0495u {vdd} 1.0498u 0)
* decision for each p2 (changes 1.6 ns after p1 falls): cycles 10..15 give 0 1 0 1 0 1
Vd d 0 PWL(0 0 1.1496u 0 1.1499u {vdd} 1.2496u {vdd} 1.2499u 0 1.3496u 0 1.3499u {vdd} 1.4496u {vdd} 1.4499u 0 1.5496u 0 1.5499u {vdd})
Vdb db 0 PWL(0 {vdd} 1.1496u {vdd} 1.1499u 0 1.2496u 0 1.2499u {vdd} 1.3496u {vdd} 1.3499u 0 1.4496u 0 1.4499u {vdd} 1.5496u {vdd} 1.5499u 0)

* ---- boosted lines of the modulator ----
XB1 p1d p1db vcm p1h vdd vss boost cb=110f
XB2 p2d p2db vcm p2h vdd vss boost cb=120f
* while q1 is low
* the boosted reset line on rsti, as in the modulator (cells/modulator.spice)
XBR rsti rstib vcm rsth vdd vss boost cb=150f

* ---- front end ----
* step-1 input: +0.6 V from 500 ohm
Vsp srcp 0 0.85
Vsn srcn 0 0.25
Rsp srcp vinp 500
Rsn srcn vinn 500
* S/H outputs, changed in the middle of each p2 (ideal sources)
Vshp shp 0 PWL(0 0.55 1.075u 0.55 1.0752u 0.85 1.175u 0.85 1.1752u 0.25 1.275u 0.25 1.2752u 0.65 1.375u 0.65 1.3752u 0.45 1.475u 0.45 1.4752u 0.65)
Vshn shn 0 PWL(0 0.55 1.075u 0.55 1.0752u 0.25 1.175u 0.25 1.1752u 0.85 1.275u 0.85 1.2752u 0.45 1.375u 0.45 1.3752u 0.65 1.475u 0.65 1.4752u 0.45)
* v1 and v2 of the sign of x in each cycle (changed in the middle of p2, when INT1 and INT2 integrate)
Vv1p v1p 0 PWL(0 0.825 1.175u 0.825 1.1752u 0.275 1.275u 0.275 1.2752u 0.825 1.375u 0.825 1.3752u 0.275 1.475u 0.275 1.4752u 0.825)
Vv1n v1n 0 PWL(0 0.275 1.175u 0.275 1.1752u 0.825 1.275u 0.825 1.2752u 0.275 1.375u 0.275 1.3752u 0.825 1.475u 0.825 1.4752u 0.275)
Vv2p v2p 0 PWL(0 0.8 1.175u 0.8 1.1752u 0.3 1.275u 0.3 1.2752u 0.8 1.375u 0.8 1.3752u 0.3 1.475u 0.3 1.4752u 0.8)
Vv2n v2n 0 PWL(0 0.3 1.175u 0.3 1.1752u 0.8 1.275u 0.8 1.2752u 0.3 1.375u 0.3 1.3752u 0.8 1.475u 0.8 1.4752u 0.3)
XS vinp vinn shp shn vrefp vrefn vcmi vcm d db sel selb p1 p1b p1d p1db p2 p2b p2d p2db
+ xp xn s1p s1n vdd vss sampler
XI2 v1p v1n vcmi p1 p1b p1h p1db p2 p2b p2h p2db s2p s2n vdd vss int2_in
XF xp xn v1p v1n v2p v2n vcm p2h p2db p1h p1db yp yn vdd vss ffsum
Cyp yp 0 20f
Cyn yn 0 20f
* ideal integrators behind the summing nodes (VCVS gain 1e5, Ci 3 pF and 0.8 pF)
Ei1p o1p vcm vcmi s1p 1e5
Ci1p s1p o1p 3p
Ei1n o1n vcm vcmi s1n 1e5
Ci1n s1n o1n 3p
Ei2p o2p vcm vcmi s2p 1e5
Ci2p s2p o2p 0.8p
Ei2n o2n vcm vcmi s2n 1e5
Ci2n s2n o2n 0.8p
Rl1p s1p vcmi 1e12
Rl1n s1n vcmi 1e12
Rl2p s2p vcmi 1e12
Rl2n s2n vcmi 1e12

* ---- integrators with their OTA and CMFB: a 1.1 V differential step on Cs at 1.2 us ----
Vstp stp 0 PWL(0 {vcm} 1.2u {vcm} 1.21u {vcm + 0.55})
Vstn stn 0 PWL(0 {vcm} 1.2u {vcm} 1.21u {vcm - 0.55})
XN1 n1sp n1sn n1op n1on rsth rsti vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss integrator ci=3p
XCS1A stp n1sp cap_cmim w=31.57u l=31.57u
XCS1B stn n1sn cap_cmim w=31.57u l=31.57u
XCL1A n1op vss cap_cmim w=19.95u l=19.95u
XCL1B n1on vss cap_cmim w=19.95u l=19.95u
XN2 n2sp n2sn n2op n2on rsth rsti vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss integrator ci=0.8p
XCS2A stp n2sp cap_cmim w=16.28u l=16.28u
XCS2B stn n2sn cap_cmim w=16.28u l=16.28u
XCL2A n2op vss cap_cmim w=8.11u l=8.11u
XCL2B n2on vss cap_cmim w=8.11u l=8.11u

* ---- resh, code 8 ----
Vrip rip 0 PWL(0 0.3 1.8u 0.3 1.8002u 0.8)
Vrin rin 0 PWL(0 0.8 1.8u 0.8 1.8002u 0.3)
Vt0 tr0 0 0
Vt1 tr1 0 0
Vt2 tr2 0 0
Vt3 tr3 0 {vdd}
* resh's rsti: the sequencer's rst_int in idle, until its first trk (the deck's own rsti is the
* integrators', high through that trk)
Vrsh rsh 0 PWL(0 {vdd} 0.1514u {vdd} 0.1517u 0)
XR rip rin rop ron tr0 tr1 tr2 tr3 vcmi vcm trk trkb trkd trkdb hold holdb rsh vbp vbn vbcm q1 q1b
+ q2 q2b vdd vss resh
XCLP rop vcmi cap_cmim w=32.6u l=32.6u
XCLN ron vcmi cap_cmim w=32.6u l=32.6u

.ic v(xn1.cmc)=0.3 v(xn2.cmc)=0.3 v(xr.cmc)=0.3
* resh's floating plates and outputs start at vcm (the operating point would leave the floating
* bottom plates wherever the solver ends, below vss at ff_hot)
.ic v(xr.hp)={vcm} v(xr.hn)={vcm} v(xr.c0p)={vcm} v(xr.c0n)={vcm} v(rop)={vcm} v(ron)={vcm}
.options method=gear reltol=1e-4

.control
tran 0.1n 3.6u 0 1n
* differences as vectors first (measures on v(a,b) fail in the control language)
let dx = v(xp) - v(xn)
let dsh = v(shp) - v(shn)
let dv1 = v(v1p) - v(v1n)
let dh = v(xr.hp) - v(xr.hn)
let dc0 = v(xr.c0p) - v(xr.c0n)
let dri = v(rip) - v(rin)
let dlp = v(xi2.lpp) - v(xi2.lpn)
let dn1 = v(n1op) - v(n1on)
let dn2 = v(n2op) - v(n2on)
let vo = v(rop) - v(ron)
* errors: each item is residual / initial difference, in %
* mux
let er = vector(5)
meas tran xe find dx at=1147.9n
meas tran xs find dx at=1100.9n
meas tran te find dsh at=1147.9n
let er[0] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find dx at=1247.9n
meas tran xs find dx at=1200.9n
meas tran te find dsh at=1247.9n
let er[1] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find dx at=1347.9n
meas tran xs find dx at=1300.9n
meas tran te find dsh at=1347.9n
let er[2] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find dx at=1447.9n
meas tran xs find dx at=1400.9n
meas tran te find dsh at=1447.9n
let er[3] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find dx at=1547.9n
meas tran xs find dx at=1500.9n
meas tran te find dsh at=1547.9n
let er[4] = 100 * abs(xe - te) / abs(te - xs)
let err_mux_pct = vecmax(er)
* i2s
let er = vector(6)
meas tran xe find dlp at=1047.9n
meas tran xs find dlp at=1000.9n
meas tran te find dv1 at=1047.9n
let er[0] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find dlp at=1147.9n
meas tran xs find dlp at=1100.9n
meas tran te find dv1 at=1147.9n
let er[1] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find dlp at=1247.9n
meas tran xs find dlp at=1200.9n
meas tran te find dv1 at=1247.9n
let er[2] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find dlp at=1347.9n
meas tran xs find dlp at=1300.9n
meas tran te find dv1 at=1347.9n
let er[3] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find dlp at=1447.9n
meas tran xs find dlp at=1400.9n
meas tran te find dv1 at=1447.9n
let er[4] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find dlp at=1547.9n
meas tran xs find dlp at=1500.9n
meas tran te find dv1 at=1547.9n
let er[5] = 100 * abs(xe - te) / abs(te - xs)
let err_i2s_pct = vecmax(er)
* i2short
let er = vector(6)
meas tran xe find dlp at=1097.9n
meas tran xs find dlp at=1050.9n
let er[0] = 100 * abs(xe) / abs(xs)
meas tran xe find dlp at=1197.9n
meas tran xs find dlp at=1150.9n
let er[1] = 100 * abs(xe) / abs(xs)
meas tran xe find dlp at=1297.9n
meas tran xs find dlp at=1250.9n
let er[2] = 100 * abs(xe) / abs(xs)
meas tran xe find dlp at=1397.9n
meas tran xs find dlp at=1350.9n
let er[3] = 100 * abs(xe) / abs(xs)
meas tran xe find dlp at=1497.9n
meas tran xs find dlp at=1450.9n
let er[4] = 100 * abs(xe) / abs(xs)
meas tran xe find dlp at=1597.9n
meas tran xs find dlp at=1550.9n
let er[5] = 100 * abs(xe) / abs(xs)
let err_i2short_pct = vecmax(er)
* ffp1
let er = vector(36)
meas tran xe find v(xf.ixp) at=1047.9n
meas tran xs find v(xf.ixp) at=1000.9n
meas tran te find v(xp) at=1047.9n
let er[0] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1047.9n
meas tran xs find v(xf.iap) at=1000.9n
meas tran te find v(v1p) at=1047.9n
let er[1] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1047.9n
meas tran xs find v(xf.ivp) at=1000.9n
meas tran te find v(v2p) at=1047.9n
let er[2] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1047.9n
meas tran xs find v(xf.ixn) at=1000.9n
meas tran te find v(xn) at=1047.9n
let er[3] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1047.9n
meas tran xs find v(xf.ian) at=1000.9n
meas tran te find v(v1n) at=1047.9n
let er[4] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1047.9n
meas tran xs find v(xf.ivn) at=1000.9n
meas tran te find v(v2n) at=1047.9n
let er[5] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixp) at=1147.9n
meas tran xs find v(xf.ixp) at=1100.9n
meas tran te find v(xp) at=1147.9n
let er[6] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1147.9n
meas tran xs find v(xf.iap) at=1100.9n
meas tran te find v(v1p) at=1147.9n
let er[7] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1147.9n
meas tran xs find v(xf.ivp) at=1100.9n
meas tran te find v(v2p) at=1147.9n
let er[8] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1147.9n
meas tran xs find v(xf.ixn) at=1100.9n
meas tran te find v(xn) at=1147.9n
let er[9] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1147.9n
meas tran xs find v(xf.ian) at=1100.9n
meas tran te find v(v1n) at=1147.9n
let er[10] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1147.9n
meas tran xs find v(xf.ivn) at=1100.9n
meas tran te find v(v2n) at=1147.9n
let er[11] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixp) at=1247.9n
meas tran xs find v(xf.ixp) at=1200.9n
meas tran te find v(xp) at=1247.9n
let er[12] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1247.9n
meas tran xs find v(xf.iap) at=1200.9n
meas tran te find v(v1p) at=1247.9n
let er[13] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1247.9n
meas tran xs find v(xf.ivp) at=1200.9n
meas tran te find v(v2p) at=1247.9n
let er[14] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1247.9n
meas tran xs find v(xf.ixn) at=1200.9n
meas tran te find v(xn) at=1247.9n
let er[15] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1247.9n
meas tran xs find v(xf.ian) at=1200.9n
meas tran te find v(v1n) at=1247.9n
let er[16] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1247.9n
meas tran xs find v(xf.ivn) at=1200.9n
meas tran te find v(v2n) at=1247.9n
let er[17] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixp) at=1347.9n
meas tran xs find v(xf.ixp) at=1300.9n
meas tran te find v(xp) at=1347.9n
let er[18] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1347.9n
meas tran xs find v(xf.iap) at=1300.9n
meas tran te find v(v1p) at=1347.9n
let er[19] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1347.9n
meas tran xs find v(xf.ivp) at=1300.9n
meas tran te find v(v2p) at=1347.9n
let er[20] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1347.9n
meas tran xs find v(xf.ixn) at=1300.9n
meas tran te find v(xn) at=1347.9n
let er[21] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1347.9n
meas tran xs find v(xf.ian) at=1300.9n
meas tran te find v(v1n) at=1347.9n
let er[22] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1347.9n
meas tran xs find v(xf.ivn) at=1300.9n
meas tran te find v(v2n) at=1347.9n
let er[23] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixp) at=1447.9n
meas tran xs find v(xf.ixp) at=1400.9n
meas tran te find v(xp) at=1447.9n
let er[24] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1447.9n
meas tran xs find v(xf.iap) at=1400.9n
meas tran te find v(v1p) at=1447.9n
let er[25] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1447.9n
meas tran xs find v(xf.ivp) at=1400.9n
meas tran te find v(v2p) at=1447.9n
let er[26] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1447.9n
meas tran xs find v(xf.ixn) at=1400.9n
meas tran te find v(xn) at=1447.9n
let er[27] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1447.9n
meas tran xs find v(xf.ian) at=1400.9n
meas tran te find v(v1n) at=1447.9n
let er[28] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1447.9n
meas tran xs find v(xf.ivn) at=1400.9n
meas tran te find v(v2n) at=1447.9n
let er[29] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixp) at=1547.9n
meas tran xs find v(xf.ixp) at=1500.9n
meas tran te find v(xp) at=1547.9n
let er[30] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1547.9n
meas tran xs find v(xf.iap) at=1500.9n
meas tran te find v(v1p) at=1547.9n
let er[31] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1547.9n
meas tran xs find v(xf.ivp) at=1500.9n
meas tran te find v(v2p) at=1547.9n
let er[32] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1547.9n
meas tran xs find v(xf.ixn) at=1500.9n
meas tran te find v(xn) at=1547.9n
let er[33] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1547.9n
meas tran xs find v(xf.ian) at=1500.9n
meas tran te find v(v1n) at=1547.9n
let er[34] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1547.9n
meas tran xs find v(xf.ivn) at=1500.9n
meas tran te find v(v2n) at=1547.9n
let er[35] = 100 * abs(xe - te) / abs(te - xs)
let err_ffp1_pct = vecmax(er)
* ffrst
let er = vector(48)
meas tran xe find v(xf.ixp) at=1098.9n
meas tran xs find v(xf.ixp) at=1050.9n
meas tran te find v(vcm) at=1098.9n
let er[0] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1098.9n
meas tran xs find v(xf.iap) at=1050.9n
meas tran te find v(vcm) at=1098.9n
let er[1] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1098.9n
meas tran xs find v(xf.ivp) at=1050.9n
meas tran te find v(vcm) at=1098.9n
let er[2] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yp) at=1098.9n
meas tran xs find v(yp) at=1050.9n
meas tran te find v(vcm) at=1098.9n
let er[3] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1098.9n
meas tran xs find v(xf.ixn) at=1050.9n
meas tran te find v(vcm) at=1098.9n
let er[4] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1098.9n
meas tran xs find v(xf.ian) at=1050.9n
meas tran te find v(vcm) at=1098.9n
let er[5] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1098.9n
meas tran xs find v(xf.ivn) at=1050.9n
meas tran te find v(vcm) at=1098.9n
let er[6] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yn) at=1098.9n
meas tran xs find v(yn) at=1050.9n
meas tran te find v(vcm) at=1098.9n
let er[7] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixp) at=1198.9n
meas tran xs find v(xf.ixp) at=1150.9n
meas tran te find v(vcm) at=1198.9n
let er[8] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1198.9n
meas tran xs find v(xf.iap) at=1150.9n
meas tran te find v(vcm) at=1198.9n
let er[9] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1198.9n
meas tran xs find v(xf.ivp) at=1150.9n
meas tran te find v(vcm) at=1198.9n
let er[10] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yp) at=1198.9n
meas tran xs find v(yp) at=1150.9n
meas tran te find v(vcm) at=1198.9n
let er[11] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1198.9n
meas tran xs find v(xf.ixn) at=1150.9n
meas tran te find v(vcm) at=1198.9n
let er[12] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1198.9n
meas tran xs find v(xf.ian) at=1150.9n
meas tran te find v(vcm) at=1198.9n
let er[13] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1198.9n
meas tran xs find v(xf.ivn) at=1150.9n
meas tran te find v(vcm) at=1198.9n
let er[14] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yn) at=1198.9n
meas tran xs find v(yn) at=1150.9n
meas tran te find v(vcm) at=1198.9n
let er[15] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixp) at=1298.9n
meas tran xs find v(xf.ixp) at=1250.9n
meas tran te find v(vcm) at=1298.9n
let er[16] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1298.9n
meas tran xs find v(xf.iap) at=1250.9n
meas tran te find v(vcm) at=1298.9n
let er[17] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1298.9n
meas tran xs find v(xf.ivp) at=1250.9n
meas tran te find v(vcm) at=1298.9n
let er[18] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yp) at=1298.9n
meas tran xs find v(yp) at=1250.9n
meas tran te find v(vcm) at=1298.9n
let er[19] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1298.9n
meas tran xs find v(xf.ixn) at=1250.9n
meas tran te find v(vcm) at=1298.9n
let er[20] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1298.9n
meas tran xs find v(xf.ian) at=1250.9n
meas tran te find v(vcm) at=1298.9n
let er[21] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1298.9n
meas tran xs find v(xf.ivn) at=1250.9n
meas tran te find v(vcm) at=1298.9n
let er[22] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yn) at=1298.9n
meas tran xs find v(yn) at=1250.9n
meas tran te find v(vcm) at=1298.9n
let er[23] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixp) at=1398.9n
meas tran xs find v(xf.ixp) at=1350.9n
meas tran te find v(vcm) at=1398.9n
let er[24] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1398.9n
meas tran xs find v(xf.iap) at=1350.9n
meas tran te find v(vcm) at=1398.9n
let er[25] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1398.9n
meas tran xs find v(xf.ivp) at=1350.9n
meas tran te find v(vcm) at=1398.9n
let er[26] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yp) at=1398.9n
meas tran xs find v(yp) at=1350.9n
meas tran te find v(vcm) at=1398.9n
let er[27] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1398.9n
meas tran xs find v(xf.ixn) at=1350.9n
meas tran te find v(vcm) at=1398.9n
let er[28] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1398.9n
meas tran xs find v(xf.ian) at=1350.9n
meas tran te find v(vcm) at=1398.9n
let er[29] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1398.9n
meas tran xs find v(xf.ivn) at=1350.9n
meas tran te find v(vcm) at=1398.9n
let er[30] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yn) at=1398.9n
meas tran xs find v(yn) at=1350.9n
meas tran te find v(vcm) at=1398.9n
let er[31] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixp) at=1498.9n
meas tran xs find v(xf.ixp) at=1450.9n
meas tran te find v(vcm) at=1498.9n
let er[32] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1498.9n
meas tran xs find v(xf.iap) at=1450.9n
meas tran te find v(vcm) at=1498.9n
let er[33] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1498.9n
meas tran xs find v(xf.ivp) at=1450.9n
meas tran te find v(vcm) at=1498.9n
let er[34] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yp) at=1498.9n
meas tran xs find v(yp) at=1450.9n
meas tran te find v(vcm) at=1498.9n
let er[35] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1498.9n
meas tran xs find v(xf.ixn) at=1450.9n
meas tran te find v(vcm) at=1498.9n
let er[36] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1498.9n
meas tran xs find v(xf.ian) at=1450.9n
meas tran te find v(vcm) at=1498.9n
let er[37] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1498.9n
meas tran xs find v(xf.ivn) at=1450.9n
meas tran te find v(vcm) at=1498.9n
let er[38] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yn) at=1498.9n
meas tran xs find v(yn) at=1450.9n
meas tran te find v(vcm) at=1498.9n
let er[39] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixp) at=1598.9n
meas tran xs find v(xf.ixp) at=1550.9n
meas tran te find v(vcm) at=1598.9n
let er[40] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.iap) at=1598.9n
meas tran xs find v(xf.iap) at=1550.9n
meas tran te find v(vcm) at=1598.9n
let er[41] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivp) at=1598.9n
meas tran xs find v(xf.ivp) at=1550.9n
meas tran te find v(vcm) at=1598.9n
let er[42] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yp) at=1598.9n
meas tran xs find v(yp) at=1550.9n
meas tran te find v(vcm) at=1598.9n
let er[43] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ixn) at=1598.9n
meas tran xs find v(xf.ixn) at=1550.9n
meas tran te find v(vcm) at=1598.9n
let er[44] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ian) at=1598.9n
meas tran xs find v(xf.ian) at=1550.9n
meas tran te find v(vcm) at=1598.9n
let er[45] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xf.ivn) at=1598.9n
meas tran xs find v(xf.ivn) at=1550.9n
meas tran te find v(vcm) at=1598.9n
let er[46] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(yn) at=1598.9n
meas tran xs find v(yn) at=1550.9n
meas tran te find v(vcm) at=1598.9n
let er[47] = 100 * abs(xe - te) / abs(te - xs)
let err_ffrst_pct = vecmax(er)
* rst1
let er = vector(1)
meas tran xe find dn1 at=1.5510u
meas tran xs find dn1 at=1.4510u
let er[0] = 100 * abs(xe) / abs(xs)
let err_rst1_pct = vecmax(er)
* rst2
let er = vector(1)
meas tran xe find dn2 at=1.5510u
meas tran xs find dn2 at=1.4510u
let er[0] = 100 * abs(xe) / abs(xs)
let err_rst2_pct = vecmax(er)
* trk
let er = vector(2)
meas tran xe find dh at=2.1510u
meas tran xs find dh at=2.0510u
meas tran te find dri at=2.1510u
let er[0] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find dc0 at=2.1510u
meas tran xs find dc0 at=2.0510u
meas tran te find dri at=2.1510u
let er[1] = 100 * abs(xe - te) / abs(te - xs)
let err_trk_pct = vecmax(er)
* flip
let er = vector(1)
meas tran xe find vo at=2.348u
meas tran xs find vo at=2.2510u
meas tran te find vo at=3.0u
let er[0] = 100 * abs(xe - te) / abs(te - xs)
let err_flip_pct = vecmax(er)
* ct
let er = vector(1)
meas tran xe find dc0 at=2.348u
meas tran xs find dc0 at=2.2510u
let er[0] = 100 * abs(xe) / abs(xs)
let err_ct_pct = vecmax(er)
* shshort
let er = vector(1)
meas tran xe find vo at=3.55u
meas tran xs find vo at=3.0510u
let er[0] = 100 * abs(xe) / abs(xs)
let err_shshort_pct = vecmax(er)
* cmfb
let er = vector(8)
meas tran xe find v(xn1.xcmfb.tp) at=1.2978u
meas tran xs find v(xn1.xcmfb.tp) at=1.2508u
meas tran te find v(n1op) at=1.2978u
let er[0] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xn1.xcmfb.tp) at=1.3478u
meas tran xs find v(xn1.xcmfb.tp) at=1.3008u
meas tran te find v(vcm) at=1.3478u
let er[1] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xn1.xcmfb.tn) at=1.2978u
meas tran xs find v(xn1.xcmfb.tn) at=1.2508u
meas tran te find v(n1on) at=1.2978u
let er[2] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xn1.xcmfb.tn) at=1.3478u
meas tran xs find v(xn1.xcmfb.tn) at=1.3008u
meas tran te find v(vcm) at=1.3478u
let er[3] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xn2.xcmfb.tp) at=1.2978u
meas tran xs find v(xn2.xcmfb.tp) at=1.2508u
meas tran te find v(n2op) at=1.2978u
let er[4] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xn2.xcmfb.tp) at=1.3478u
meas tran xs find v(xn2.xcmfb.tp) at=1.3008u
meas tran te find v(vcm) at=1.3478u
let er[5] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xn2.xcmfb.tn) at=1.2978u
meas tran xs find v(xn2.xcmfb.tn) at=1.2508u
meas tran te find v(n2on) at=1.2978u
let er[6] = 100 * abs(xe - te) / abs(te - xs)
meas tran xe find v(xn2.xcmfb.tn) at=1.3478u
meas tran xs find v(xn2.xcmfb.tn) at=1.3008u
meas tran te find v(vcm) at=1.3478u
let er[7] = 100 * abs(xe - te) / abs(te - xs)
let err_cmfb_pct = vecmax(er)
let er = vector(9)
let er[0] = err_mux_pct
let er[1] = err_i2s_pct
let er[2] = err_i2short_pct
let er[3] = err_rst1_pct
let er[4] = err_rst2_pct
let er[5] = err_trk_pct
let er[6] = err_flip_pct
let er[7] = err_ct_pct
let er[8] = err_shshort_pct
let err_signal_pct = vecmax(er)
let er = vector(3)
let er[0] = err_ffp1_pct
let er[1] = err_ffrst_pct
let er[2] = err_cmfb_pct
let err_cm_pct = vecmax(er)
* high level of each boosted line
meas tran line_p1h_v max v(p1h) from=1.0u to=1.6u
meas tran line_p2h_v max v(p2h) from=1.0u to=1.6u
meas tran line_rsth_v max v(rsth) from=1.45u to=1.56u
meas tran line_gshh_v max v(xs.gshh) from=1.1u to=1.6u
meas tran line_trkh_v max v(xr.trkh) from=2.05u to=2.16u
meas tran line_holdh_v max v(xr.holdh) from=2.25u to=3.05u
* resh gain at code 8 (for reference; the residue bench judges it)
meas tran vofin find vo at=3.0u
let resh_gain = vofin / 0.5
meas tran vddv find v(vdd) at=1u
* gate stress of every switch device over the whole transient
* boost: 48 devices, gate against each terminal
let sv = vector(96)
let sv[0] = vecmax(abs(v(xs.gshh) - v(xs.xbsh.t)))
let sv[1] = vecmax(abs(v(xs.gshh) - v(vdd)))
let sv[2] = vecmax(abs(v(xs.xbsh.xg) - v(xs.gshh)))
let sv[3] = vecmax(abs(v(xs.xbsh.xg) - v(xs.xbsh.t)))
let sv[4] = vecmax(abs(v(xs.gsh) - v(xs.xbsh.xg)))
let sv[5] = vecmax(abs(v(xs.gsh) - v(vdd)))
let sv[6] = vecmax(abs(v(xs.gsh) - v(xs.xbsh.xg)))
let sv[7] = vecmax(abs(v(xs.gsh) - v(xs.xbsh.b)))
let sv[8] = vecmax(abs(v(xs.xbsh.bg) - v(xs.xbsh.b)))
let sv[9] = vecmax(abs(v(xs.xbsh.bg) - 0))
let sv[10] = vecmax(abs(v(xs.gshh) - v(vcm)))
let sv[11] = vecmax(abs(v(xs.gshh) - v(xs.xbsh.b)))
let sv[12] = vecmax(abs(v(vdd) - v(xs.gshh)))
let sv[13] = vecmax(abs(v(vdd) - v(xs.xbsh.m)))
let sv[14] = vecmax(abs(v(xs.gshb) - v(xs.xbsh.m)))
let sv[15] = vecmax(abs(v(xs.gshb) - 0))
let sv[16] = vecmax(abs(v(p1h) - v(xb1.t)))
let sv[17] = vecmax(abs(v(p1h) - v(vdd)))
let sv[18] = vecmax(abs(v(xb1.xg) - v(p1h)))
let sv[19] = vecmax(abs(v(xb1.xg) - v(xb1.t)))
let sv[20] = vecmax(abs(v(p1d) - v(xb1.xg)))
let sv[21] = vecmax(abs(v(p1d) - v(vdd)))
let sv[22] = vecmax(abs(v(p1d) - v(xb1.xg)))
let sv[23] = vecmax(abs(v(p1d) - v(xb1.b)))
let sv[24] = vecmax(abs(v(xb1.bg) - v(xb1.b)))
let sv[25] = vecmax(abs(v(xb1.bg) - 0))
let sv[26] = vecmax(abs(v(p1h) - v(vcm)))
let sv[27] = vecmax(abs(v(p1h) - v(xb1.b)))
let sv[28] = vecmax(abs(v(vdd) - v(p1h)))
let sv[29] = vecmax(abs(v(vdd) - v(xb1.m)))
let sv[30] = vecmax(abs(v(p1db) - v(xb1.m)))
let sv[31] = vecmax(abs(v(p1db) - 0))
let sv[32] = vecmax(abs(v(p2h) - v(xb2.t)))
let sv[33] = vecmax(abs(v(p2h) - v(vdd)))
let sv[34] = vecmax(abs(v(xb2.xg) - v(p2h)))
let sv[35] = vecmax(abs(v(xb2.xg) - v(xb2.t)))
let sv[36] = vecmax(abs(v(p2d) - v(xb2.xg)))
let sv[37] = vecmax(abs(v(p2d) - v(vdd)))
let sv[38] = vecmax(abs(v(p2d) - v(xb2.xg)))
let sv[39] = vecmax(abs(v(p2d) - v(xb2.b)))
let sv[40] = vecmax(abs(v(xb2.bg) - v(xb2.b)))
let sv[41] = vecmax(abs(v(xb2.bg) - 0))
let sv[42] = vecmax(abs(v(p2h) - v(vcm)))
let sv[43] = vecmax(abs(v(p2h) - v(xb2.b)))
let sv[44] = vecmax(abs(v(vdd) - v(p2h)))
let sv[45] = vecmax(abs(v(vdd) - v(xb2.m)))
let sv[46] = vecmax(abs(v(p2db) - v(xb2.m)))
let sv[47] = vecmax(abs(v(p2db) - 0))
let sv[48] = vecmax(abs(v(rsth) - v(xbr.t)))
let sv[49] = vecmax(abs(v(rsth) - v(vdd)))
let sv[50] = vecmax(abs(v(xbr.xg) - v(rsth)))
let sv[51] = vecmax(abs(v(xbr.xg) - v(xbr.t)))
let sv[52] = vecmax(abs(v(rsti) - v(xbr.xg)))
let sv[53] = vecmax(abs(v(rsti) - v(vdd)))
let sv[54] = vecmax(abs(v(rsti) - v(xbr.xg)))
let sv[55] = vecmax(abs(v(rsti) - v(xbr.b)))
let sv[56] = vecmax(abs(v(xbr.bg) - v(xbr.b)))
let sv[57] = vecmax(abs(v(xbr.bg) - 0))
let sv[58] = vecmax(abs(v(rsth) - v(vcm)))
let sv[59] = vecmax(abs(v(rsth) - v(xbr.b)))
let sv[60] = vecmax(abs(v(vdd) - v(rsth)))
let sv[61] = vecmax(abs(v(vdd) - v(xbr.m)))
let sv[62] = vecmax(abs(v(rstib) - v(xbr.m)))
let sv[63] = vecmax(abs(v(rstib) - 0))
let sv[64] = vecmax(abs(v(xr.trkh) - v(xr.xbt.t)))
let sv[65] = vecmax(abs(v(xr.trkh) - v(vdd)))
let sv[66] = vecmax(abs(v(xr.xbt.xg) - v(xr.trkh)))
let sv[67] = vecmax(abs(v(xr.xbt.xg) - v(xr.xbt.t)))
let sv[68] = vecmax(abs(v(trkd) - v(xr.xbt.xg)))
let sv[69] = vecmax(abs(v(trkd) - v(vdd)))
let sv[70] = vecmax(abs(v(trkd) - v(xr.xbt.xg)))
let sv[71] = vecmax(abs(v(trkd) - v(xr.xbt.b)))
let sv[72] = vecmax(abs(v(xr.xbt.bg) - v(xr.xbt.b)))
let sv[73] = vecmax(abs(v(xr.xbt.bg) - 0))
let sv[74] = vecmax(abs(v(xr.trkh) - v(vcm)))
let sv[75] = vecmax(abs(v(xr.trkh) - v(xr.xbt.b)))
let sv[76] = vecmax(abs(v(vdd) - v(xr.trkh)))
let sv[77] = vecmax(abs(v(vdd) - v(xr.xbt.m)))
let sv[78] = vecmax(abs(v(trkdb) - v(xr.xbt.m)))
let sv[79] = vecmax(abs(v(trkdb) - 0))
let sv[80] = vecmax(abs(v(xr.holdh) - v(xr.xbh.t)))
let sv[81] = vecmax(abs(v(xr.holdh) - v(vdd)))
let sv[82] = vecmax(abs(v(xr.xbh.xg) - v(xr.holdh)))
let sv[83] = vecmax(abs(v(xr.xbh.xg) - v(xr.xbh.t)))
let sv[84] = vecmax(abs(v(hold) - v(xr.xbh.xg)))
let sv[85] = vecmax(abs(v(hold) - v(vdd)))
let sv[86] = vecmax(abs(v(hold) - v(xr.xbh.xg)))
let sv[87] = vecmax(abs(v(hold) - v(xr.xbh.b)))
let sv[88] = vecmax(abs(v(xr.xbh.bg) - v(xr.xbh.b)))
let sv[89] = vecmax(abs(v(xr.xbh.bg) - 0))
let sv[90] = vecmax(abs(v(xr.holdh) - v(vcm)))
let sv[91] = vecmax(abs(v(xr.holdh) - v(xr.xbh.b)))
let sv[92] = vecmax(abs(v(vdd) - v(xr.holdh)))
let sv[93] = vecmax(abs(v(vdd) - v(xr.xbh.m)))
let sv[94] = vecmax(abs(v(holdb) - v(xr.xbh.m)))
let sv[95] = vecmax(abs(v(holdb) - 0))
let vg_boost_v = vecmax(sv)
* mux: 4 devices, gate against each terminal
let sv = vector(8)
let sv[0] = vecmax(abs(v(xs.gshh) - v(shp)))
let sv[1] = vecmax(abs(v(xs.gshh) - v(xp)))
let sv[2] = vecmax(abs(v(xs.gshb) - v(shp)))
let sv[3] = vecmax(abs(v(xs.gshb) - v(xp)))
let sv[4] = vecmax(abs(v(xs.gshh) - v(shn)))
let sv[5] = vecmax(abs(v(xs.gshh) - v(xn)))
let sv[6] = vecmax(abs(v(xs.gshb) - v(shn)))
let sv[7] = vecmax(abs(v(xs.gshb) - v(xn)))
let vg_mux_v = vecmax(sv)
* sampler: 12 devices, gate against each terminal
let sv = vector(24)
let sv[0] = vecmax(abs(v(p2db) - v(xp)))
let sv[1] = vecmax(abs(v(p2db) - v(xs.dpp)))
let sv[2] = vecmax(abs(v(db) - v(xs.dpp)))
let sv[3] = vecmax(abs(v(db) - v(vrefp)))
let sv[4] = vecmax(abs(v(p2d) - v(xp)))
let sv[5] = vecmax(abs(v(p2d) - v(xs.dpn)))
let sv[6] = vecmax(abs(v(db) - v(xs.dpn)))
let sv[7] = vecmax(abs(v(db) - v(vrefn)))
let sv[8] = vecmax(abs(v(p2db) - v(xn)))
let sv[9] = vecmax(abs(v(p2db) - v(xs.dnp)))
let sv[10] = vecmax(abs(v(d) - v(xs.dnp)))
let sv[11] = vecmax(abs(v(d) - v(vrefp)))
let sv[12] = vecmax(abs(v(p2d) - v(xn)))
let sv[13] = vecmax(abs(v(p2d) - v(xs.dnn)))
let sv[14] = vecmax(abs(v(d) - v(xs.dnn)))
let sv[15] = vecmax(abs(v(d) - v(vrefn)))
let sv[16] = vecmax(abs(v(p1) - v(xs.rpp)))
let sv[17] = vecmax(abs(v(p1) - v(vcmi)))
let sv[18] = vecmax(abs(v(p2) - v(xs.rpp)))
let sv[19] = vecmax(abs(v(p2) - v(s1p)))
let sv[20] = vecmax(abs(v(p1) - v(xs.rpn)))
let sv[21] = vecmax(abs(v(p1) - v(vcmi)))
let sv[22] = vecmax(abs(v(p2) - v(xs.rpn)))
let sv[23] = vecmax(abs(v(p2) - v(s1n)))
let vg_sampler_v = vecmax(sv)
* int2in: 10 devices, gate against each terminal
let sv = vector(20)
let sv[0] = vecmax(abs(v(p1h) - v(v1p)))
let sv[1] = vecmax(abs(v(p1h) - v(xi2.lpp)))
let sv[2] = vecmax(abs(v(p1db) - v(v1p)))
let sv[3] = vecmax(abs(v(p1db) - v(xi2.lpp)))
let sv[4] = vecmax(abs(v(p1h) - v(v1n)))
let sv[5] = vecmax(abs(v(p1h) - v(xi2.lpn)))
let sv[6] = vecmax(abs(v(p1db) - v(v1n)))
let sv[7] = vecmax(abs(v(p1db) - v(xi2.lpn)))
let sv[8] = vecmax(abs(v(p2h) - v(xi2.lpp)))
let sv[9] = vecmax(abs(v(p2h) - v(xi2.lpn)))
let sv[10] = vecmax(abs(v(p1) - v(xi2.rpp)))
let sv[11] = vecmax(abs(v(p1) - v(vcmi)))
let sv[12] = vecmax(abs(v(p2) - v(xi2.rpp)))
let sv[13] = vecmax(abs(v(p2) - v(s2p)))
let sv[14] = vecmax(abs(v(p1) - v(xi2.rpn)))
let sv[15] = vecmax(abs(v(p1) - v(vcmi)))
let sv[16] = vecmax(abs(v(p2) - v(xi2.rpn)))
let sv[17] = vecmax(abs(v(p2) - v(s2n)))
let sv[18] = vecmax(abs(v(p2db) - v(xi2.lpp)))
let sv[19] = vecmax(abs(v(p2db) - v(xi2.lpn)))
let vg_int2in_v = vecmax(sv)
* ffsum: 20 devices, gate against each terminal
let sv = vector(40)
let sv[0] = vecmax(abs(v(p1h) - v(xp)))
let sv[1] = vecmax(abs(v(p1h) - v(xf.ixp)))
let sv[2] = vecmax(abs(v(p1db) - v(xp)))
let sv[3] = vecmax(abs(v(p1db) - v(xf.ixp)))
let sv[4] = vecmax(abs(v(p1h) - v(v1p)))
let sv[5] = vecmax(abs(v(p1h) - v(xf.iap)))
let sv[6] = vecmax(abs(v(p1db) - v(v1p)))
let sv[7] = vecmax(abs(v(p1db) - v(xf.iap)))
let sv[8] = vecmax(abs(v(p1h) - v(v2p)))
let sv[9] = vecmax(abs(v(p1h) - v(xf.ivp)))
let sv[10] = vecmax(abs(v(p1db) - v(v2p)))
let sv[11] = vecmax(abs(v(p1db) - v(xf.ivp)))
let sv[12] = vecmax(abs(v(p2h) - v(vcm)))
let sv[13] = vecmax(abs(v(p2h) - v(xf.ixp)))
let sv[14] = vecmax(abs(v(p2h) - v(vcm)))
let sv[15] = vecmax(abs(v(p2h) - v(xf.iap)))
let sv[16] = vecmax(abs(v(p2h) - v(vcm)))
let sv[17] = vecmax(abs(v(p2h) - v(xf.ivp)))
let sv[18] = vecmax(abs(v(p2h) - v(vcm)))
let sv[19] = vecmax(abs(v(p2h) - v(yp)))
let sv[20] = vecmax(abs(v(p1h) - v(xn)))
let sv[21] = vecmax(abs(v(p1h) - v(xf.ixn)))
let sv[22] = vecmax(abs(v(p1db) - v(xn)))
let sv[23] = vecmax(abs(v(p1db) - v(xf.ixn)))
let sv[24] = vecmax(abs(v(p1h) - v(v1n)))
let sv[25] = vecmax(abs(v(p1h) - v(xf.ian)))
let sv[26] = vecmax(abs(v(p1db) - v(v1n)))
let sv[27] = vecmax(abs(v(p1db) - v(xf.ian)))
let sv[28] = vecmax(abs(v(p1h) - v(v2n)))
let sv[29] = vecmax(abs(v(p1h) - v(xf.ivn)))
let sv[30] = vecmax(abs(v(p1db) - v(v2n)))
let sv[31] = vecmax(abs(v(p1db) - v(xf.ivn)))
let sv[32] = vecmax(abs(v(p2h) - v(vcm)))
let sv[33] = vecmax(abs(v(p2h) - v(xf.ixn)))
let sv[34] = vecmax(abs(v(p2h) - v(vcm)))
let sv[35] = vecmax(abs(v(p2h) - v(xf.ian)))
let sv[36] = vecmax(abs(v(p2h) - v(vcm)))
let sv[37] = vecmax(abs(v(p2h) - v(xf.ivn)))
let sv[38] = vecmax(abs(v(p2h) - v(vcm)))
let sv[39] = vecmax(abs(v(p2h) - v(yn)))
let vg_ffsum_v = vecmax(sv)
* intrst: 12 devices, gate against each terminal: each integrator's output short XNR1 on the
* boosted line rsth; its summing-node switches XNR2/XNR3 and its OTA's XMR (x1n-x1p) and XMRF
* (fn-fp) on the plain level rsti (the integrator's rstl)
let sv = vector(18)
let sv[0] = vecmax(abs(v(rsth) - v(n1op)))
let sv[1] = vecmax(abs(v(rsth) - v(n1on)))
let sv[2] = vecmax(abs(v(rsti) - v(n1sp)))
let sv[3] = vecmax(abs(v(rsti) - v(vcmi)))
let sv[4] = vecmax(abs(v(rsti) - v(n1sn)))
let sv[5] = vecmax(abs(v(rsti) - v(xn1.xota.x1n)))
let sv[6] = vecmax(abs(v(rsti) - v(xn1.xota.x1p)))
let sv[7] = vecmax(abs(v(rsti) - v(xn1.xota.fn)))
let sv[8] = vecmax(abs(v(rsti) - v(xn1.xota.fp)))
let sv[9] = vecmax(abs(v(rsth) - v(n2op)))
let sv[10] = vecmax(abs(v(rsth) - v(n2on)))
let sv[11] = vecmax(abs(v(rsti) - v(n2sp)))
let sv[12] = vecmax(abs(v(rsti) - v(vcmi)))
let sv[13] = vecmax(abs(v(rsti) - v(n2sn)))
let sv[14] = vecmax(abs(v(rsti) - v(xn2.xota.x1n)))
let sv[15] = vecmax(abs(v(rsti) - v(xn2.xota.x1p)))
let sv[16] = vecmax(abs(v(rsti) - v(xn2.xota.fn)))
let sv[17] = vecmax(abs(v(rsti) - v(xn2.xota.fp)))
let vg_intrst_v = vecmax(sv)
* cmfb: 48 devices, gate against each terminal
let sv = vector(96)
let sv[0] = vecmax(abs(v(q1) - v(xn1.xcmfb.tp)))
let sv[1] = vecmax(abs(v(q1) - v(vcm)))
let sv[2] = vecmax(abs(v(q1b) - v(xn1.xcmfb.tp)))
let sv[3] = vecmax(abs(v(q1b) - v(vcm)))
let sv[4] = vecmax(abs(v(q1) - v(xn1.xcmfb.bp)))
let sv[5] = vecmax(abs(v(q1) - v(vbcm)))
let sv[6] = vecmax(abs(v(q1b) - v(xn1.xcmfb.bp)))
let sv[7] = vecmax(abs(v(q1b) - v(vbcm)))
let sv[8] = vecmax(abs(v(q1) - v(xn1.xcmfb.tn)))
let sv[9] = vecmax(abs(v(q1) - v(vcm)))
let sv[10] = vecmax(abs(v(q1b) - v(xn1.xcmfb.tn)))
let sv[11] = vecmax(abs(v(q1b) - v(vcm)))
let sv[12] = vecmax(abs(v(q1) - v(xn1.xcmfb.bn)))
let sv[13] = vecmax(abs(v(q1) - v(vbcm)))
let sv[14] = vecmax(abs(v(q1b) - v(xn1.xcmfb.bn)))
let sv[15] = vecmax(abs(v(q1b) - v(vbcm)))
let sv[16] = vecmax(abs(v(q2) - v(xn1.xcmfb.tp)))
let sv[17] = vecmax(abs(v(q2) - v(n1op)))
let sv[18] = vecmax(abs(v(q2b) - v(xn1.xcmfb.tp)))
let sv[19] = vecmax(abs(v(q2b) - v(n1op)))
let sv[20] = vecmax(abs(v(q2) - v(xn1.xcmfb.bp)))
let sv[21] = vecmax(abs(v(q2) - v(xn1.cmc)))
let sv[22] = vecmax(abs(v(q2b) - v(xn1.xcmfb.bp)))
let sv[23] = vecmax(abs(v(q2b) - v(xn1.cmc)))
let sv[24] = vecmax(abs(v(q2) - v(xn1.xcmfb.tn)))
let sv[25] = vecmax(abs(v(q2) - v(n1on)))
let sv[26] = vecmax(abs(v(q2b) - v(xn1.xcmfb.tn)))
let sv[27] = vecmax(abs(v(q2b) - v(n1on)))
let sv[28] = vecmax(abs(v(q2) - v(xn1.xcmfb.bn)))
let sv[29] = vecmax(abs(v(q2) - v(xn1.cmc)))
let sv[30] = vecmax(abs(v(q2b) - v(xn1.xcmfb.bn)))
let sv[31] = vecmax(abs(v(q2b) - v(xn1.cmc)))
let sv[32] = vecmax(abs(v(q1) - v(xn2.xcmfb.tp)))
let sv[33] = vecmax(abs(v(q1) - v(vcm)))
let sv[34] = vecmax(abs(v(q1b) - v(xn2.xcmfb.tp)))
let sv[35] = vecmax(abs(v(q1b) - v(vcm)))
let sv[36] = vecmax(abs(v(q1) - v(xn2.xcmfb.bp)))
let sv[37] = vecmax(abs(v(q1) - v(vbcm)))
let sv[38] = vecmax(abs(v(q1b) - v(xn2.xcmfb.bp)))
let sv[39] = vecmax(abs(v(q1b) - v(vbcm)))
let sv[40] = vecmax(abs(v(q1) - v(xn2.xcmfb.tn)))
let sv[41] = vecmax(abs(v(q1) - v(vcm)))
let sv[42] = vecmax(abs(v(q1b) - v(xn2.xcmfb.tn)))
let sv[43] = vecmax(abs(v(q1b) - v(vcm)))
let sv[44] = vecmax(abs(v(q1) - v(xn2.xcmfb.bn)))
let sv[45] = vecmax(abs(v(q1) - v(vbcm)))
let sv[46] = vecmax(abs(v(q1b) - v(xn2.xcmfb.bn)))
let sv[47] = vecmax(abs(v(q1b) - v(vbcm)))
let sv[48] = vecmax(abs(v(q2) - v(xn2.xcmfb.tp)))
let sv[49] = vecmax(abs(v(q2) - v(n2op)))
let sv[50] = vecmax(abs(v(q2b) - v(xn2.xcmfb.tp)))
let sv[51] = vecmax(abs(v(q2b) - v(n2op)))
let sv[52] = vecmax(abs(v(q2) - v(xn2.xcmfb.bp)))
let sv[53] = vecmax(abs(v(q2) - v(xn2.cmc)))
let sv[54] = vecmax(abs(v(q2b) - v(xn2.xcmfb.bp)))
let sv[55] = vecmax(abs(v(q2b) - v(xn2.cmc)))
let sv[56] = vecmax(abs(v(q2) - v(xn2.xcmfb.tn)))
let sv[57] = vecmax(abs(v(q2) - v(n2on)))
let sv[58] = vecmax(abs(v(q2b) - v(xn2.xcmfb.tn)))
let sv[59] = vecmax(abs(v(q2b) - v(n2on)))
let sv[60] = vecmax(abs(v(q2) - v(xn2.xcmfb.bn)))
let sv[61] = vecmax(abs(v(q2) - v(xn2.cmc)))
let sv[62] = vecmax(abs(v(q2b) - v(xn2.xcmfb.bn)))
let sv[63] = vecmax(abs(v(q2b) - v(xn2.cmc)))
let sv[64] = vecmax(abs(v(q1) - v(xr.xcmfb.tp)))
let sv[65] = vecmax(abs(v(q1) - v(vcm)))
let sv[66] = vecmax(abs(v(q1b) - v(xr.xcmfb.tp)))
let sv[67] = vecmax(abs(v(q1b) - v(vcm)))
let sv[68] = vecmax(abs(v(q1) - v(xr.xcmfb.bp)))
let sv[69] = vecmax(abs(v(q1) - v(vbcm)))
let sv[70] = vecmax(abs(v(q1b) - v(xr.xcmfb.bp)))
let sv[71] = vecmax(abs(v(q1b) - v(vbcm)))
let sv[72] = vecmax(abs(v(q1) - v(xr.xcmfb.tn)))
let sv[73] = vecmax(abs(v(q1) - v(vcm)))
let sv[74] = vecmax(abs(v(q1b) - v(xr.xcmfb.tn)))
let sv[75] = vecmax(abs(v(q1b) - v(vcm)))
let sv[76] = vecmax(abs(v(q1) - v(xr.xcmfb.bn)))
let sv[77] = vecmax(abs(v(q1) - v(vbcm)))
let sv[78] = vecmax(abs(v(q1b) - v(xr.xcmfb.bn)))
let sv[79] = vecmax(abs(v(q1b) - v(vbcm)))
let sv[80] = vecmax(abs(v(q2) - v(xr.xcmfb.tp)))
let sv[81] = vecmax(abs(v(q2) - v(rop)))
let sv[82] = vecmax(abs(v(q2b) - v(xr.xcmfb.tp)))
let sv[83] = vecmax(abs(v(q2b) - v(rop)))
let sv[84] = vecmax(abs(v(q2) - v(xr.xcmfb.bp)))
let sv[85] = vecmax(abs(v(q2) - v(xr.cmc)))
let sv[86] = vecmax(abs(v(q2b) - v(xr.xcmfb.bp)))
let sv[87] = vecmax(abs(v(q2b) - v(xr.cmc)))
let sv[88] = vecmax(abs(v(q2) - v(xr.xcmfb.tn)))
let sv[89] = vecmax(abs(v(q2) - v(ron)))
let sv[90] = vecmax(abs(v(q2b) - v(xr.xcmfb.tn)))
let sv[91] = vecmax(abs(v(q2b) - v(ron)))
let sv[92] = vecmax(abs(v(q2) - v(xr.xcmfb.bn)))
let sv[93] = vecmax(abs(v(q2) - v(xr.cmc)))
let sv[94] = vecmax(abs(v(q2b) - v(xr.xcmfb.bn)))
let sv[95] = vecmax(abs(v(q2b) - v(xr.cmc)))
let vg_cmfb_v = vecmax(sv)
* resh: 69 gate-terminal pairs of its switch devices
let sv = vector(69)
let sv[0] = vecmax(abs(v(trk) - v(xr.gp)))
let sv[1] = vecmax(abs(v(trk) - v(vcmi)))
let sv[2] = vecmax(abs(v(trk) - v(xr.gn)))
let sv[3] = vecmax(abs(v(holdb) - v(xr.gp)))
let sv[4] = vecmax(abs(v(holdb) - v(xr.gi1)))
let sv[5] = vecmax(abs(v(holdb) - v(xr.gn)))
let sv[6] = vecmax(abs(v(holdb) - v(xr.gi2)))
let sv[7] = vecmax(abs(v(xr.yb) - v(xr.gi1)))
let sv[8] = vecmax(abs(v(xr.yb) - v(xr.gi2)))
let sv[9] = vecmax(abs(v(xr.yb) - v(vcmi)))
let sv[10] = vecmax(abs(v(holdb) - v(rop)))
let sv[11] = vecmax(abs(v(holdb) - v(ron)))
let sv[12] = vecmax(abs(v(hold) - v(rop)))
let sv[13] = vecmax(abs(v(hold) - v(ron)))
let sv[14] = vecmax(abs(v(xr.trkh) - v(xr.hp)))
let sv[15] = vecmax(abs(v(xr.trkh) - v(rip)))
let sv[16] = vecmax(abs(v(xr.trkh) - v(xr.hn)))
let sv[17] = vecmax(abs(v(xr.trkh) - v(rin)))
let sv[18] = vecmax(abs(v(trkdb) - v(xr.hp)))
let sv[19] = vecmax(abs(v(trkdb) - v(rip)))
let sv[20] = vecmax(abs(v(trkdb) - v(xr.hn)))
let sv[21] = vecmax(abs(v(trkdb) - v(rin)))
let sv[22] = vecmax(abs(v(xr.holdh) - v(xr.hp)))
let sv[23] = vecmax(abs(v(xr.holdh) - v(rop)))
let sv[24] = vecmax(abs(v(xr.holdh) - v(xr.hn)))
let sv[25] = vecmax(abs(v(xr.holdh) - v(ron)))
let sv[26] = vecmax(abs(v(holdb) - v(xr.hp)))
let sv[27] = vecmax(abs(v(holdb) - v(rop)))
let sv[28] = vecmax(abs(v(holdb) - v(xr.hn)))
let sv[29] = vecmax(abs(v(holdb) - v(ron)))
let sv[30] = vecmax(abs(v(xr.trkh) - v(xr.c0p)))
let sv[31] = vecmax(abs(v(xr.trkh) - v(rip)))
let sv[32] = vecmax(abs(v(xr.trkh) - v(xr.c0n)))
let sv[33] = vecmax(abs(v(xr.trkh) - v(rin)))
let sv[34] = vecmax(abs(v(trkdb) - v(xr.c0p)))
let sv[35] = vecmax(abs(v(trkdb) - v(rip)))
let sv[36] = vecmax(abs(v(trkdb) - v(xr.c0n)))
let sv[37] = vecmax(abs(v(trkdb) - v(rin)))
let sv[38] = vecmax(abs(v(xr.holdh) - v(xr.c0p)))
let sv[39] = vecmax(abs(v(xr.holdh) - v(vcm)))
let sv[40] = vecmax(abs(v(xr.holdh) - v(xr.c0n)))
let sv[41] = vecmax(abs(v(tr0) - v(xr.u0p)))
let sv[42] = vecmax(abs(v(tr0) - v(xr.gn)))
let sv[43] = vecmax(abs(v(tr0) - v(xr.u0n)))
let sv[44] = vecmax(abs(v(tr0) - v(xr.gp)))
let sv[45] = vecmax(abs(v(xr.trim0b) - v(xr.u0p)))
let sv[46] = vecmax(abs(v(xr.trim0b) - v(xr.u0n)))
let sv[47] = vecmax(abs(v(xr.trim0b) - v(vcmi)))
let sv[48] = vecmax(abs(v(tr1) - v(xr.u1p)))
let sv[49] = vecmax(abs(v(tr1) - v(xr.gn)))
let sv[50] = vecmax(abs(v(tr1) - v(xr.u1n)))
let sv[51] = vecmax(abs(v(tr1) - v(xr.gp)))
let sv[52] = vecmax(abs(v(xr.trim1b) - v(xr.u1p)))
let sv[53] = vecmax(abs(v(xr.trim1b) - v(xr.u1n)))
let sv[54] = vecmax(abs(v(xr.trim1b) - v(vcmi)))
let sv[55] = vecmax(abs(v(tr2) - v(xr.u2p)))
let sv[56] = vecmax(abs(v(tr2) - v(xr.gn)))
let sv[57] = vecmax(abs(v(tr2) - v(xr.u2n)))
let sv[58] = vecmax(abs(v(tr2) - v(xr.gp)))
let sv[59] = vecmax(abs(v(xr.trim2b) - v(xr.u2p)))
let sv[60] = vecmax(abs(v(xr.trim2b) - v(xr.u2n)))
let sv[61] = vecmax(abs(v(xr.trim2b) - v(vcmi)))
let sv[62] = vecmax(abs(v(tr3) - v(xr.u3p)))
let sv[63] = vecmax(abs(v(tr3) - v(xr.gn)))
let sv[64] = vecmax(abs(v(tr3) - v(xr.u3n)))
let sv[65] = vecmax(abs(v(tr3) - v(xr.gp)))
let sv[66] = vecmax(abs(v(xr.trim3b) - v(xr.u3p)))
let sv[67] = vecmax(abs(v(xr.trim3b) - v(xr.u3n)))
let sv[68] = vecmax(abs(v(xr.trim3b) - v(vcmi)))
let vg_resh_v = vecmax(sv)
let sv = vector(8)
let sv[0] = vg_boost_v
let sv[1] = vg_mux_v
let sv[2] = vg_sampler_v
let sv[3] = vg_int2in_v
let sv[4] = vg_ffsum_v
let sv[5] = vg_intrst_v
let sv[6] = vg_cmfb_v
let sv[7] = vg_resh_v
let vg_max_v = vecmax(sv)
let vg_margin_v = vddv + 0.1 - vg_max_v
print err_mux_pct err_i2s_pct err_i2short_pct err_rst1_pct err_rst2_pct err_trk_pct err_flip_pct err_ct_pct err_shshort_pct
print err_ffp1_pct err_ffrst_pct err_cmfb_pct
print err_signal_pct err_cm_pct
print vg_boost_v vg_mux_v vg_sampler_v vg_int2in_v vg_ffsum_v vg_intrst_v vg_cmfb_v vg_resh_v
print vg_max_v vg_margin_v resh_gain
.endc
.end
