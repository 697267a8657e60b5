* integrator: fully differential SC integrator core, a level above the leaves (.include it).
* Ports: sump sumn outp outn rsti rstl vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss
* Parameter: ci = integrating capacitor per side in farads (INT1 3p, INT2 0.8p); Ci is a square
*   cap_cmim of side sqrt(ci / 1.5 fF/um^2) (the perimeter term adds about 0.3 %).
*   sump, sumn  summing nodes = ota inp, inn (the input network's caps connect here)
*   Ci from outn to sump and from outp to sumn: v(outp) - v(outn) = +A (v(sump) - v(sumn)), so this
*   wiring is the negative feedback.
*   Differential reset (DR-1, R3-2): rstl high ties sump and sumn to vcmi and stops the OTA's
*   differential drive (its rst); rsti high shorts outp to outn. The Ci are not shorted, each keeps
*   vcm - vcmi in common mode and 0 V differentially. In the channel rsti is the modulator's
*   boosted copy of the reset level (0 or about vdd + 0.22 V at ss_cold, cells/boost.spice) and
*   rstl the level itself (nodes near 0.2 to 0.5 V, where vdd on the gate conducts).
*   q1 q1b q2 q2b: CMFB phases (free-running).
.subckt integrator sump sumn outp outn rsti rstl vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss ci=3p
XOTA sump sumn outp outn cmc rstl vbp vbn vdd vss ota
XCMFB outp outn cmc vcm vbcm q1 q1b q2 q2b vdd vss cmfb
* Ci pair: top plate on the summing node (its bottom-plate parasitic sits on the low-impedance output)
XCI1 sump outn cap_cmim w={sqrt(ci/1.5e-3)} l={sqrt(ci/1.5e-3)}
XCI2 sumn outp cap_cmim w={sqrt(ci/1.5e-3)} l={sqrt(ci/1.5e-3)}
* output short: NMOS 10u/0.13u on the boosted rsti: the outputs close from as far apart as
* 0.275/0.825 V and meet near vcm; a 100 ns window leaves under 2 uV of 0.55 V at ss_cold (reset
* deck); its channel charge is a common-mode kick at each window's end, so no wider
XNR1 outp rsti outn vss sg13_lv_nmos w=10u l=0.13u
* summing nodes to vcmi: NMOS W/L 4u/0.13u (vcmi 0.3-0.4 V: Vgs >= 0.68 V at 1.08 V); they sink the
* charge the output short moves through Ci
XNR2 sump rstl vcmi vss sg13_lv_nmos w=4u l=0.13u
XNR3 sumn rstl vcmi vss sg13_lv_nmos w=4u l=0.13u
.ends integrator
