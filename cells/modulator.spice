* modulator: the second-order feed-forward switched-capacitor modulator of Klastep with its
* residue sample-and-hold (a level above the leaves: .include it; its leaves are listed cells).
* Ports: vinp vinn vrefp vrefn vcm vcmi vbp vbn vbcm
*        p1 p1b p1d p1db p2 p2b p2d p2db pc q1 q1b q2 q2b rsti rstib trk trkb hold holdb sel selb
*        trim0 trim1 trim2 trim3 d db vdd vddd vss
*   d, db   the comparator's decision (d = 1: y = x + 2 v1 + v2 > 0), to the DAC and the logic
* Signs (normalised to Vref): v1 = v(v1p) - v(v1n) += 0.5 (x - d); v2 = v(v2p) - v(v2n) += 0.5 v1.
* The integrator cell puts Ci from its outn pin to sump, so charge Cs (x - dref) into sump moves
* its outn pin up: each integrator's outp pin is wired to the negative net (v1n, v2n).
* Boosted lines (R3-3, cells/boost.spice, fixed level vcm): p1h and p2h are p1d and p2d, rsth is
* rsti, each at about vdd + 0.22 V at ss_cold (1.30 V), for int2_in, ffsum and both integrators'
* output shorts (the integrators take rsti itself for their OTA's rst and summing-node switches).
* rsth boosts on each rising edge of rsti: the sequencer holds rst_int low until rst_n is
* released, and raises it again for every reset window; through a long idle the line may sag by
* leakage while the OTA's rst and the summing-node switches, on rsti, keep Ci cleared.
* The lowest level their switches meet is 0.175 V (the ffsum x plate closing on xp left at vrefn,
* and floating plates kicked below their range when a phase ends), so each line stays under
* 0.175 V + vdd + 0.1 V; k = cb / (cb + load) about 0.8 keeps that at every supply.
* CMFB phases: the three CMFBs take q1 and q2 from the clock generator, but their complements
* (q1l, q2l, the PMOS halves' gates) from two inverters here, so every CMFB transmission gate's
* NMOS opens before its PMOS. The clock generator's q1b and q2b lead q1 and q2 by one inverter
* (about 0.3 ns): the PMOS halves opened first, the NMOS halves still conducting spread their gate
* charge over cmc and CS, and each q2 left cmc about 10 mV high; the CMFB cancelled that with the
* output common mode 20 to 30 mV off vcm, which the OTAs' slow CM loops rode as a 16 to 20 mV
* triangle at the clock rate (startup bench, ready 5.08 us at tt). With the order reversed the
* output common modes sit flat through the idle, about 2.6 mV above vcm at tt and 5.6 mV at ff_hot
* with the redrawn CMFB (ready 0.63 to 0.80 us over the corners). The ports q1b and q2b stay (the
* clock generator drives them) but nothing here uses them.
.subckt modulator vinp vinn vrefp vrefn vcm vcmi vbp vbn vbcm
+ p1 p1b p1d p1db p2 p2b p2d p2db pc q1 q1b q2 q2b rsti rstib trk trkb hold holdb sel selb
+ trim0 trim1 trim2 trim3 d db vdd vddd vss
* boosted lines; cb about 4 times each line's load (p1h 12u, p2h 12u, rsth 8u of NMOS gate), k 0.8
XBP1 p1d p1db vcm p1h vdd vss boost cb=110f
XBP2 p2d p2db vcm p2h vdd vss boost cb=105f
XBRS rsti rstib vcm rsth vdd vss boost cb=150f
* CMFB complements, one inverter after q1 and q2 (above): W/L 1.4u/0.13u (N), 2.8u/0.13u (P), as the
* clock generator's q1b/q2b drivers, for 36 um of PMOS gate and wire (about 80 fF), edges about 0.3 ns
XQ1LN q1l q1 vss vss sg13_lv_nmos w=1.4u l=0.13u
XQ1LP q1l q1 vddd vddd sg13_lv_pmos w=2.8u l=0.13u
XQ2LN q2l q2 vss vss sg13_lv_nmos w=1.4u l=0.13u
XQ2LP q2l q2 vddd vddd sg13_lv_pmos w=2.8u l=0.13u
* input network: mux (pins in step 1, residue S/H in step 2), Cs1, 1-bit DAC; x exported to ffsum
XSAM vinp vinn shp shn vrefp vrefn vcmi vcm d db sel selb p1 p1b p1d p1db p2 p2b p2d p2db xp xn s1p s1n
+ vdd vss sampler
* INT1: Ci1 = 3 pF a side (a1 = Cs1/Ci1 = 0.5)
XINT1 s1p s1n v1n v1p rsth rsti vcmi vbp vbn vbcm vcm q1 q1l q2 q2l vdd vss integrator ci=3p
* INT2 input: Cs2 = 0.4 pF samples v1
XI2IN v1p v1n vcmi p1 p1b p1h p1db p2 p2b p2h p2db s2p s2n vdd vss int2_in
* INT2: Ci2 = 0.8 pF a side (a2 = Cs2/Ci2 = 0.5)
XINT2 s2p s2n v2n v2p rsth rsti vcmi vbp vbn vbcm vcm q1 q1l q2 q2l vdd vss integrator ci=0.8p
* feed-forward sum 1:2:1 (x + 2 v1 + v2) / 4, reset in p2 (on p2h), plates on p1h
XFF xp xn v1p v1n v2p v2n vcm p2h p2db p1h p1db yp yn vdd vss ffsum
* comparator, fired by pc after p1 falls; q = 1 when yp > yn
XCMP yp yn pc d db vddd vss comp
* residue S/H on v2 (gain 1.177 at code 8), output to the input mux
XSH v2p v2n shp shn trim0 trim1 trim2 trim3 vcmi vcm trk trkb hold holdb vbp vbn vbcm
+ q1 q1l q2 q2l vdd vss resh
.ends modulator
