* ota: fully differential two-stage Miller OTA.
* Ports: inp inn outp outn cmc rst vbp vbn vdd vss
*   v(outp) - v(outn) = +A (v(inp) - v(inn)); inputs at vcmi (0.3-0.4 V), outputs at vcm (0.55 V)
*   cmc  common-mode control from the CMFB: one gate of a PMOS CM pair on its own tail whose other
*        gates are vbn; cmc up gives more current into the folding nodes, outputs down. The first
*        stage balances at cmc 10-25 mV below vbn, by an amount that moves with the corner; bias
*        makes vbcm from a 1/4 replica of this stage's half circuit at that balance (bias.spice),
*        so the SC CMFB's rest point is vcm at every corner.
*   rst  high: the folding nodes and the first-stage outputs are shorted, so the OTA has no
*        differential drive while its integrator's outputs are shorted (reset); low in normal use
*   vbp  PMOS mirror gate from bias (10 uA in a 12u/0.5u diode: 0.83 uA/um at L = 0.5u)
*   vbn  NMOS mirror gate from bias (10 uA in a 16u/2u diode: 0.625 uA/um at L = 2u)
* Stage 1: PMOS pair folded into NMOS cascodes with PMOS cascode loads (about 45-50 dB; the second
* stage can't be cascoded at +-0.3 V a side from 1.08 V). Stage 2: NMOS common source with PMOS
* current-source load (about 25 dB). Miller Cc with an rppd nulling resistor from each first-stage
* output to its output. Cascode gates from local self-cascode bias branches.
* Noise (DR-10): a loop's summing nodes carry the OTA's input-referred noise over the loop's
* bandwidth, about 2 kT F beta / Cc with F = 1 + (gm of the sinks, loads and CM sources) / gm of
* the pair, plus the nulling resistor's and the second stage's share near the unity gain. The pair
* gets the largest share of the first stage's current, the folding branches what slewing needs,
* the CM pair a small tail, and Cc follows the pair's gm, so the loops keep the unity gain that
* settling at ss_hot needs (INT2 42.4 ns of 45). At tt the summing nodes of INT1 carry 162 uV rms
* (218 uV before): pair 23 %, sinks 22 %, loads 21 %, second stage 17 %, nulling resistors 12 %,
* CM sources 4 % of the power. At ff_hot (105 C, cap bcs) they carry 187 uV, input_uv 48.5 uV
* against R3-5's 40 uV: F stays near 4 at this slew current and power, and the second stage's and
* the nulling resistors' share does not fall with Cc.
* Currents and gm below are the measured ones at tt (the copies run about 20 % above their mirror
* ratio x 10 uA: their Vsd exceeds the bias diode's). Measured at tt: 0.49 mW at 1.2 V
* (benches/ota_dc.sp).
* The CM pair has its own tail: sharing the input tail, it would let the input common mode, which
* follows the output through Ci in the SC loops, cancel the CMFB (a positive CM loop in INT2).
* Finger widths match bias's replica (1/4 of one half) finger for finger: change both together.
.subckt ota inp inn outp outn cmc rst vbp vbn vdd vss
* ---- stage 1 ----
* W/L 72u/0.5u: input tail, 73 uA, Vdsat about 0.15 V (0.12 V at ss_cold) for the 1.08 V headroom
XMP0 tail vbp vdd vdd sg13_lv_pmos w=72u l=0.5u ng=16
* W/L 64u/0.5u: input pair, 37 uA each at 0.57 uA/um: gm 0.64 mS (gm/Id 17.5) sets GBW with Cc and
* the noise floor; Cgg about 0.2 pF (beta 0.63 in INT1, 0.56 in INT2)
XMP1 fn inp tail vdd sg13_lv_pmos w=64u l=0.5u ng=8
XMP2 fp inn tail vdd sg13_lv_pmos w=64u l=0.5u ng=8
* CM control pair on its own tail (so the input common mode does not steer it): at balance the
* halves whose gate is vbn feed 6.7 uA into each folding node (gm 0.13 mS each, the CM loop's
* authority and 4 % of the noise), the cmc half dumps 21 uA to vss; up to 17 uA a side is left to
* correct with.
* W/L 32u/0.5u: CM tail, 35 uA
XMPT ctail vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16
* W/L 32u/0.5u: cmc side; W/L 16u/0.5u each: reference side, one into each folding node
XMPC vss cmc ctail vdd sg13_lv_pmos w=32u l=0.5u ng=16
XMPCN fn vbn ctail vdd sg13_lv_pmos w=16u l=0.5u ng=8
XMPCP fp vbn ctail vdd sg13_lv_pmos w=16u l=0.5u ng=8
* W/L 90.08u/2u (16 fingers of 5.63u on the kit's 10 nm grid): folding sinks, 76 uA = 37 pair + 7 CM + 33 cascode; L = 2u for ro at Vds about
* 0.2 V (0.15 V at ss_cold). gm 1.17 mS: the largest noise source after the pair, held down by
* giving the folding branch no more than the slew current
XMN3 fn vbn vss vss sg13_lv_nmos w=90.08u l=2u ng=16
XMN4 fp vbn vss vss sg13_lv_nmos w=90.08u l=2u ng=16
* W/L 24u/1u: NMOS cascodes, 33 uA, gm ro about 25 on the sink's ro
XMN5 x1n vcn fn vss sg13_lv_nmos w=24u l=1u ng=8
XMN6 x1p vcn fp vss sg13_lv_nmos w=24u l=1u ng=8
* W/L 32u/0.5u: PMOS cascodes, 33 uA
XMP7 x1n vcp an vdd sg13_lv_pmos w=32u l=0.5u ng=8
XMP8 x1p vcp ap vdd sg13_lv_pmos w=32u l=0.5u ng=8
* W/L 32u/0.5u: PMOS loads, 33 uA (gm 0.47 mS): the first stage's slew current into Cc, +33 / -37
* uA (28-31 V/us at the first-stage output side of Cc)
XMP9 an vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
XMP10 ap vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
* ---- stage 2 ----
* inp up: fn current down, x1n down, outp up
* W/L 7.5u/0.35u: common source, 114 uA, gm 1.07 mS for the non-dominant pole; narrow so its Vgs
* (the first-stage output level, 0.41-0.54 V over the corners) keeps the NMOS cascodes saturated at
* ff_hot; L = 0.35u gives gm/Id 9.5 (8.7 at 0.5u) and less Cgs at that Vgs, for 2 deg of phase
* margin in resh at ss_cold, for up to 1.5 dB of gain (ff_hot)
XMN11 outp x1n vss vss sg13_lv_nmos w=7.5u l=0.35u ng=2
XMN12 outn x1p vss vss sg13_lv_nmos w=7.5u l=0.35u ng=2
* W/L 108u/0.5u: loads, 114 uA (9 x); positive slew about 50 V/us into 2.2 pF
XMP13 outp vbp vdd vdd sg13_lv_pmos w=108u l=0.5u ng=18
XMP14 outn vbp vdd vdd sg13_lv_pmos w=108u l=0.5u ng=18
* ---- reset ----
* rst high stops the differential drive in two places (sized from a sweep at ss_cold, 0.1 V of
* differential input, outputs shorted by 2 kOhm: benches/ota_dc.sp). XMRF shorts the folding nodes
* (0.15-0.24 V, Vgs >= 0.84 V even at 1.08 V), so the pair's differential current goes round the
* cascodes; XMR shorts the first-stage outputs, which sit near the second stage's Vgs (0.54 V at
* ss_cold, where an NMOS there barely conducts) and take only the rest. XMR alone left 78 uA (4u)
* or 16 uA (80u) in the short at ss_cold; the pair 16u/16u leaves 2.1 uA (0.04 uA at tt).
* W/L 16u/0.13u: folding-node short
XMRF fn rst fp vss sg13_lv_nmos w=16u l=0.13u ng=4
* W/L 16u/0.13u: first-stage output short
XMR x1n rst x1p vss sg13_lv_nmos w=16u l=0.13u ng=4
* ---- compensation ----
* cap_cmim 28u x 28u: Cc 1.18 pF, GBW = gm1/Cc about 87 MHz (unity gain 32-80 MHz in the three
* loops over the corners); Cc in proportion to the pair's gm holds the loops' noise bandwidth
XCC1 outp zn cap_cmim w=28u l=28u
XCC2 outn zp cap_cmim w=28u l=28u
* rppd 1u x 9u: nulling resistor 2.4 kOhm (> 1/gm2 = 0.93 kOhm): left-half-plane zero near
* 90 MHz, phase margin in the resh loop; 10u cost INT2 (its light load) 3 ns of settling at ss_hot
XRZ1 zn x1n vss rppd w=1u l=9u
XRZ2 zp x1p vss rppd w=1u l=9u
* ---- cascode bias (3.3 uA each; copied in bias's replica) ----
* W/L 3u/0.5u: 3.3 uA into the NMOS cascode bias
XMPB1 vcn vbp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1
* W/L 2u/1u: diode near the cascodes' density
XMNB1 vcn vcn nb vss sg13_lv_nmos w=2u l=1u ng=1
* W/L 0.5u/2u: triode foot, sets the folding nodes near 0.2 V (0.15-0.24 V over the corners)
XMNB2 nb vcn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
* W/L 4u/2u: 3.3 uA out of the PMOS cascode bias
XMNB3 vcp vbn vss vss sg13_lv_nmos w=4u l=2u ng=1
* W/L 3u/0.5u: diode at the PMOS cascodes' density
XMPB3 vcp vcp pb vdd sg13_lv_pmos w=3u l=0.5u ng=1
* W/L 0.5u/2u: triode head, sets the load drains about 0.36 V below vdd
XMPB4 pb vcp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
.ends ota
