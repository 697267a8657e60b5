* modulator: Klastep's second-order feed-forward switched-capacitor modulator with its residue S/H
.subckt modulator vinp vinn vrefp vrefn vcm vcmi vbp vbn vbcm
+ p1 p1b p1d p1db p2 p2b p2d p2db pc q1 q1b q2 q2b rsti rstib trk trkb trkd trkdb hold holdb sel selb
+ trim0 trim1 trim2 trim3 d db vdd vddd vss
* boosted lines on vcm, each under 0.175 V + vdd + 0.1 V (the lowest level their switches meet);
* cb about 4 times each line's load (p1h 12u, p2h 14u, rsth 8u of NMOS gate), k 0.8
XBP1 p1d p1db vcm p1h vdd vss boost cb=110f
XBP2 p2d p2db vcm p2h vdd vss boost cb=120f
XBRS rsti rstib vcm rsth vdd vss boost cb=150f
* CMFB complements, one inverter after q1 and q2, so every CMFB gate's NMOS opens before its PMOS
* (the clock generator's q1b and q2b, one inverter ahead, are not used): W/L 1.4u/0.13u (N),
* 2.8u/0.13u (P), as the clock generator's q1b/q2b drivers, for 36 um of PMOS gate and wire (about
* 80 fF), edges about 0.3 ns
XQ1LN q1l q1 vss vss sg13_lv_nmos w=1.4u l=0.13u
XQ1LP q1l q1 vddd vddd sg13_lv_pmos w=2.8u l=0.13u
XQ2LN q2l q2 vss vss sg13_lv_nmos w=1.4u l=0.13u
XQ2LP q2l q2 vddd vddd sg13_lv_pmos w=2.8u l=0.13u
* input network: mux (pins in step 1, residue S/H in step 2), Cs1, 1-bit DAC; x exported to ffsum
XSAM vinp vinn shp shn vrefp vrefn vcmi vcm d db sel selb p1 p1b p1d p1db p2 p2b p2d p2db xp xn s1p s1n
+ vdd vss sampler
* INT1: Ci1 = 3 pF a side (a1 = Cs1/Ci1 = 0.5); each integrator's outp pin is on the negative net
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
XSH v2p v2n shp shn trim0 trim1 trim2 trim3 vcmi vcm trk trkb trkd trkdb hold holdb rsti vbp vbn
+ vbcm q1 q1l q2 q2l vdd vss resh
.ends modulator
