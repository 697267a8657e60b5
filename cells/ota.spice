* ota: fully differential two-stage Miller OTA.
* Ports: inp inn outp outn cmc rst vbp vbn vdd vss
*   v(outp) - v(outn) = +A (v(inp) - v(inn)); inputs at vcmi (0.3-0.4 V), outputs at vcm (0.55 V)
*   cmc  common-mode control from the CMFB: one gate of a PMOS CM pair on its own tail whose other
*        gate is vbn; cmc up gives more current into the folding nodes, outputs down. Balance at
*        cmc = vbn (bias makes vbcm a copy of vbn).
*   rst  high: the first-stage outputs are shorted, so the OTA has no differential drive while
*        its integrator's outputs are shorted (reset); low in normal use
*   vbp  PMOS mirror gate from bias (10 uA in a 12u/0.5u diode: 0.83 uA/um at L = 0.5u)
*   vbn  NMOS mirror gate from bias (10 uA in a 16u/2u diode: 0.625 uA/um at L = 2u)
* Stage 1: PMOS pair folded into NMOS cascodes with PMOS cascode loads (about 45-50 dB; the second
* stage can't be cascoded at +-0.3 V a side from 1.08 V). Stage 2: NMOS common source with PMOS
* current-source load (about 25 dB). Miller Cc with an rppd nulling resistor from each first-stage
* output to its output. Cascode gates from local self-cascode bias branches.
* Currents below are the mirror ratios x 10 uA; the copies run about 20 % above (their Vsd exceeds
* the bias diode's). Measured at tt: 0.48 mW at 1.2 V (benches/ota_dc.sp).
* The CM pair has its own tail: sharing the input tail, it would let the input common mode, which
* follows the output through Ci in the SC loops, cancel the CMFB (a positive CM loop in INT2).
.subckt ota inp inn outp outn cmc rst vbp vbn vdd vss
* ---- stage 1 ----
* W/L 48u/0.5u: input tail 40 uA (4 x), Vdsat about 0.12 V for the 1.08 V headroom
XMP0 tail vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
* W/L 40u/0.5u: input pair, 20 uA each, gm about 0.4 mS (GBW with Cc), Cgg about 0.14 pF (beta)
XMP1 fn inp tail vdd sg13_lv_pmos w=40u l=0.5u ng=4
XMP2 fp inn tail vdd sg13_lv_pmos w=40u l=0.5u ng=4
* CM control pair on its own tail (so the input common mode does not steer it): at balance the
* half whose gate is vbn feeds 10 uA into each folding node, the cmc half dumps 20 uA to vss.
* The pair's 40 uA is its authority: corner-to-corner errors of the sink/load ratio move cmc by
* their current over the pair's gm, which is the output CM error of the SC CMFB.
* W/L 48u/0.5u: CM tail 40 uA (4 x)
XMPT ctail vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
* W/L 40u/0.5u: cmc side; W/L 20u/0.5u each: reference side, one into each folding node
XMPC vss cmc ctail vdd sg13_lv_pmos w=40u l=0.5u ng=4
XMPCN fn vbn ctail vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMPCP fp vbn ctail vdd sg13_lv_pmos w=20u l=0.5u ng=2
* W/L 88u/2u: folding sinks, 55 uA (5.5 x) = 20 pair + 10 CM + 25 cascode; L = 2u for ro at
* Vds about 0.2 V
XMN3 fn vbn vss vss sg13_lv_nmos w=88u l=2u ng=22
XMN4 fp vbn vss vss sg13_lv_nmos w=88u l=2u ng=22
* W/L 20u/1u: NMOS cascodes, 25 uA, gm ro about 25 on the sink's ro
XMN5 x1n vcn fn vss sg13_lv_nmos w=20u l=1u ng=4
XMN6 x1p vcn fp vss sg13_lv_nmos w=20u l=1u ng=4
* W/L 30u/0.5u: PMOS cascodes, 25 uA
XMP7 x1n vcp an vdd sg13_lv_pmos w=30u l=0.5u ng=3
XMP8 x1p vcp ap vdd sg13_lv_pmos w=30u l=0.5u ng=3
* W/L 30u/0.5u: PMOS loads, 25 uA (2.5 x); the slew current into Cc (about 30 V/us at 0.8 pF)
XMP9 an vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=5
XMP10 ap vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=5
* ---- stage 2 ----
* inp up: fn current down, x1n down, outp up
* W/L 8u/0.5u: common source, 90 uA, gm about 1.2 mS for the non-dominant pole; narrow so its
* Vgs (the first-stage output level) keeps the NMOS cascodes saturated at ff_hot
XMN11 outp x1n vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMN12 outn x1p vss vss sg13_lv_nmos w=8u l=0.5u ng=2
* W/L 108u/0.5u: loads, 90 uA (9 x); positive slew about 40 V/us into 2.7 pF
XMP13 outp vbp vdd vdd sg13_lv_pmos w=108u l=0.5u ng=18
XMP14 outn vbp vdd vdd sg13_lv_pmos w=108u l=0.5u ng=18
* ---- reset ----
* W/L 4u/0.13u: shorts the first-stage outputs (both near 0.35-0.45 V, Vgs >= 0.6 V at 1.08 V),
* a few hundred ohm against the cascodes' megohms: the second stage then pushes no differential
* current into the integrator's output short (a live OTA drove about 60 uA into it)
XMR x1n rst x1p vss sg13_lv_nmos w=4u l=0.13u
* ---- compensation ----
* cap_cmim 23u x 23u: Cc 0.8 pF, GBW = gm1/Cc about 55 MHz (unity gain 35-50 MHz in the three loops)
XCC1 outp zn cap_cmim w=23u l=23u
XCC2 outn zp cap_cmim w=23u l=23u
* rppd 1u x 13u: nulling resistor about 3.5 kOhm (> 1/gm2): left-half-plane zero near the loops'
* unity gain, worth 5-10 deg of phase margin in the resh loop
XRZ1 zn x1n vss rppd w=1u l=13u
XRZ2 zp x1p vss rppd w=1u l=13u
* ---- cascode bias ----
* W/L 6u/0.5u: 5 uA into the NMOS cascode bias
XMPB1 vcn vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
* W/L 4u/1u: diode near the cascodes' density
XMNB1 vcn vcn nb vss sg13_lv_nmos w=4u l=1u ng=1
* W/L 1u/2u: triode foot, sets the folding nodes near 0.19 V (0.16-0.23 V over the corners)
XMNB2 nb vcn vss vss sg13_lv_nmos w=1u l=2u ng=1
* W/L 8u/2u: 5 uA out of the PMOS cascode bias
XMNB3 vcp vbn vss vss sg13_lv_nmos w=8u l=2u ng=2
* W/L 6u/0.5u: diode at the PMOS cascodes' density
XMPB3 vcp vcp pb vdd sg13_lv_pmos w=6u l=0.5u ng=1
* W/L 1u/2u: triode head, sets the load drains about 0.38 V below vdd
XMPB4 pb vcp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
.ends ota
