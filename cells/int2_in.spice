* int2_in: input network of the second integrator (INT2), both sides.
* Ports: v1p v1n vcmi p1 p1b p1d p1db p2 p2b p2d p2db outp outn vdd vss
*   v1p, v1n   INT1 outputs (held during p1, while INT1 is not integrating)
*   vcmi       OTA input common mode (0.3..0.4 V)
*   p1.. p2db  phases and complements (p1d, p2d fall 1 ns after p1, p2); p1b, p2b are not used
*   outp, outn INT2 summing nodes
* p1: the left (bottom) plates lp track v1p, v1n (transmission gates on p1d), the right plates rp sit
* at vcmi (switch on p1); the sample is taken when p1 falls. p2: the right plates go to the summing
* nodes (switch on p2) and the two left plates are shorted together (transmission gate on p2d):
* no common-mode charge is moved by the signal, the differential charge is Cs2 (v1p - v1n), and with
* Ci2 = 0.8 pF v2p - v2n += 0.5 (v1p - v1n).
* In the channel p1d and p2d are the modulator's boosted lines (0 or about vdd + 0.22 V at
* ss_cold, cells/boost.spice), so the NMOS gates here conduct near mid-rail (R3-3).
* NMOS bulks vss, PMOS bulks vdd.
.subckt int2_in v1p v1n vcmi p1 p1b p1d p1db p2 p2b p2d p2db outp outn vdd vss
* left-plate sampling: NMOS 3u/0.13u on the boosted p1d, PMOS 6u/0.13u on p1db: at most 2.6 kOhm
* over 0.25..0.85 V at ss_cold (sweep at gate 1.30 V), tau with Cs2 about 1.1 ns in a 45 ns p1
XSPN v1p p1d lpp vss sg13_lv_nmos w=3u l=0.13u ng=1
XSPP v1p p1db lpp vdd sg13_lv_pmos w=6u l=0.13u ng=1
XSNN v1n p1d lpn vss sg13_lv_nmos w=3u l=0.13u ng=1
XSNP v1n p1db lpn vdd sg13_lv_pmos w=6u l=0.13u ng=1
* p2d: left plates together. The short is in INT2's charge path, so its time constant adds to the
* loop's settling. The plates meet at v1's common mode plus the rise of INT2's summing nodes in p2,
* 0.55 to 0.70 V at ss_cold (settling bench), where a boosted NMOS alone (6u) left 46 mV between
* them 35 ns into p2: transmission gate, NMOS 4u/0.13u on the boosted p2d, PMOS 8u/0.13u on p2db
XSHN lpp p2d lpn vss sg13_lv_nmos w=4u l=0.13u ng=2
XSHP lpp p2db lpn vdd sg13_lv_pmos w=8u l=0.13u ng=2
* Cs2 = 0.4 pF a side: 16.28u x 16.28u at 1.5 fF/um2 plus 40 aF/um fringe; top plate on the
* summing side, bottom plate (larger parasitic) on the driven left plate
XCSP rpp lpp cap_cmim w=16.28u l=16.28u
XCSN rpn lpn cap_cmim w=16.28u l=16.28u
* right plates to vcmi on p1: NMOS 2u/0.13u (node at vcmi, Vgs ~0.7 V at ss: ~700 ohm, tau 0.3 ns);
* small for small charge injection, which is common to both sides. To the summing nodes on p2:
* NMOS 6u/0.13u (~250 ohm), in INT2's charge path as the left-plate short is
XRP1 rpp p1 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1
XRP2 rpp p2 outp vss sg13_lv_nmos w=6u l=0.13u ng=2
XRN1 rpn p1 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1
XRN2 rpn p2 outn vss sg13_lv_nmos w=6u l=0.13u ng=2
.ends int2_in
