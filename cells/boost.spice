* boost: boosted copy of a phase, out = 0 or k (vdd + vf), from a bootstrap capacitor on a fixed level
.subckt boost ph phb vf out vdd vss cb=100f
* Off (ph low): XCB charges to vdd (t to vdd through MTC, b to vss through MBG), out is held at vss.
* On: xg falls to b, MTG joins t to out while b is still held at vss (bg follows phb through an RC
* of about 1 ns); then MBJ lifts b to vf and out rises to k (vdd + vf), k = cb / (cb + the line's
* load). A fixed vf makes out - vdd nearly the same at every supply, so a line whose lowest passed
* level is Vlow keeps every gate within vdd + 0.1 V once k (vdd + vf) <= Vlow + vdd + 0.1 V, and
* every device of the cell sees at most about vdd. cb is chosen per line from its load (Cb about 4
* to 5 times the line's capacitance); wells of MTC and MTG sit on t, the cell's highest node.
XCB t b cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}
* t to vdd while out is low; 1u/0.13u refills the charge lent to the line within the off phase
XMTC t out vdd t sg13_lv_pmos w=1u l=0.13u ng=1
* t to out while on; 4u/0.13u charges a 25-50 fF line in about 0.5 ns
XMTG out xg t t sg13_lv_pmos w=4u l=0.13u ng=1
* xg: high while off (MXU), at b while on (MXS); 1u MXS pulls xg down before b rises
XMXU xg ph vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMXS xg ph b vss sg13_lv_nmos w=1u l=0.13u ng=1
* b held at vss until out is up: rppd 0.5u x 58u (about 30 kOhm) and 30 fF delay its release
XRBG phb bg vss rppd w=0.5u l=58u
XCBG bg vss cap_cmim w=4.47u l=4.47u
* 4u/0.13u: holds b within 0.06 V of vss while t lends its charge to the line
XMBG b bg vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* b to vf while on, gate on the boosted line (Vgs about vdd - 0.2 V); 2u/0.13u lifts b in ~1 ns
XMBJ vf out b vss sg13_lv_nmos w=2u l=0.13u ng=1
* out to vss while off through a cascode (MGC gate at vdd), so MGO never sees the boosted level;
* 3u/0.13u each empties a 60 fF line within about 0.3 ns
XMGC out vdd m vss sg13_lv_nmos w=3u l=0.13u ng=1
XMGO m phb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends boost
