* ffsum: passive feed-forward sum for the comparator, y = x + 2 v1 + v2 (caps 1 : 2 : 1).
* Ports: xp xn v1p v1n v2p v2n vcm rst rstb p1 p1b outp outn vdd vss
*   xp, xn     sampler's muxed nodes (input in p1); v1p..v2n: integrator outputs
*   vcm        reset level (0.55 V); rst: reset phase (high during p2); rstb is not used
*   p1, p1b    sampling phase and complement
*   outp, outn sum nodes, to the comparator inputs (~20 fF each)
* rst: the sum node and the input plates of all caps go to vcm. p1: the input plates follow
* x, v1, v2 and the sum node floats, so at the fall of p1
*   outp - outn = (Cx (xp - xn) + Cv1 (v1p - v1n) + Cv2 (v2p - v2n)) / (Ctot + Cpar)
* i.e. (x + 2 v1 + v2)/4 less the attenuation by the comparator input and switch parasitics
* (~20 fF on 400 fF: about 5%). The comparator samples after p1 falls, before rst.
* In the channel p1 is the boosted p1d line and rst the boosted p2d line of the modulator
* (0 or about vdd + 0.22 V at ss_cold, cells/boost.spice; p1b is p1db): the plates
* are released 1 ns after p1 falls, which leaves the sum node's charge as it was.
* Caps: four 100 fF units a side (v1 gets two), separate instances for matching; top plates
* (lower parasitic) on the floating sum node; the two v1 units share one input plate node and its
* switches. Switches at ss_cold from a sweep: a boosted NMOS 1u/0.13u with a PMOS 2u/0.13u gives at
* most 7.7 kOhm over 0.25..0.85 V (gate 1.30 V), tau 0.8 ns on 100 fF and 1.5 ns on the v1 pair in a
* 45 ns p1; the reset goes to vcm, where a boosted NMOS alone gives 5.2 kOhm a um (gate 1.30 V).
* Their channel charge at the fall of p1 adds a few % of gain, the same for every unit, so the
* 1:2:1 ratios hold. NMOS bulks vss, PMOS bulks vdd.
.subckt ffsum xp xn v1p v1n v2p v2n vcm rst rstb p1 p1b outp outn vdd vss
* ---- positive side ----
* unit caps 100 fF: 8.11u x 8.11u at 1.5 fF/um2 plus 40 aF/um fringe
XCXP outp ixp cap_cmim w=8.11u l=8.11u
XCAP outp iap cap_cmim w=8.11u l=8.11u
XCBP outp iap cap_cmim w=8.11u l=8.11u
XCVP outp ivp cap_cmim w=8.11u l=8.11u
* p1: input plates to the inputs
XPX1 xp p1 ixp vss sg13_lv_nmos w=1u l=0.13u ng=1
XPX2 xp p1b ixp vdd sg13_lv_pmos w=2u l=0.13u ng=1
XPA1 v1p p1 iap vss sg13_lv_nmos w=1u l=0.13u ng=1
XPA2 v1p p1b iap vdd sg13_lv_pmos w=2u l=0.13u ng=1
XPV1 v2p p1 ivp vss sg13_lv_nmos w=1u l=0.13u ng=1
XPV2 v2p p1b ivp vdd sg13_lv_pmos w=2u l=0.13u ng=1
* rst: input plates (1u) and sum node (2u: 400 fF and the comparator) to vcm
XRX1 vcm rst ixp vss sg13_lv_nmos w=1u l=0.13u ng=1
XRA1 vcm rst iap vss sg13_lv_nmos w=1u l=0.13u ng=1
XRV1 vcm rst ivp vss sg13_lv_nmos w=1u l=0.13u ng=1
XRS1 vcm rst outp vss sg13_lv_nmos w=2u l=0.13u ng=1
* ---- negative side (mirror) ----
XCXN outn ixn cap_cmim w=8.11u l=8.11u
XCAN outn ian cap_cmim w=8.11u l=8.11u
XCBN outn ian cap_cmim w=8.11u l=8.11u
XCVN outn ivn cap_cmim w=8.11u l=8.11u
XNX1 xn p1 ixn vss sg13_lv_nmos w=1u l=0.13u ng=1
XNX2 xn p1b ixn vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNA1 v1n p1 ian vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA2 v1n p1b ian vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNV1 v2n p1 ivn vss sg13_lv_nmos w=1u l=0.13u ng=1
XNV2 v2n p1b ivn vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSX1 vcm rst ixn vss sg13_lv_nmos w=1u l=0.13u ng=1
XSA1 vcm rst ian vss sg13_lv_nmos w=1u l=0.13u ng=1
XSV1 vcm rst ivn vss sg13_lv_nmos w=1u l=0.13u ng=1
XSS1 vcm rst outn vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends ffsum
