* resh: residue sample-and-hold, flip-around on its own ota + cmfb, with charge-transfer trim.
* Ports: inp inn outp outn trim0 trim1 trim2 trim3 vcmi vcm trk trkb hold holdb vbp vbn vbcm
*        q1 q1b q2 q2b vdd vss
*   inp inn    input (the second integrator's outputs), common mode vcm
*   outp outn  held output: outp - outn = (1 + Ct/Ch) (inp - inn at the end of trk)
*   trim0..3   logic levels (0 / vdd) selecting the 4/8/16/32 fF trim units
*   trk        Ch and the selected Ct units track inp/inn, OTA inputs held at vcmi, outputs shorted
*   hold       Ch flips across the OTA (feedback), the Ct bottom plates go to vcm
*   neither    OTA in differential reset (outputs shorted, inputs at vcmi); Ch and the selected Ct
*              bottom plates float, so the sample survives the gap between trk and hold
* Ch = 1 pF per side; Ct = 145 fF fixed + 4/8/16/32 fF units, each a separate instance (own
* mismatch draw); gain = 1 + Ct/Ch, code 8 gives 1.177. Ch is on the OTA's inverting side: Ch_p
* (sampling inp) hangs from ota inn and flips to outp.
* Trim units: each unit's bottom plate sits on the fixed Ct's bottom plate (c0p, c0n) and its top
* plate joins the OTA input through an NMOS on the trim bit. That switch only ever passes the OTA
* input's level (vcmi, 0.3..0.4 V), so one static NMOS does, with no inverter; an unselected unit's
* top plate floats and moves no charge (one device a unit instead of eight).
* Track and flip pass 0.25..0.85 V: their NMOS gates are boosted copies of trk and hold from two
* boost cells on vcm (about vdd + 0.22 V at ss_cold: Ch's floating bottom plate is kicked to about
* 0.17 V when a phase ends, and the line stays within that + vdd + 0.1 V), with PMOS in
* parallel for the top of the range (R3-3, R3-10). The output short acts only through the long
* track and idle phases and stays a transmission gate on the plain phases.
* Cap sides from C = 1.5 fF/um^2 x area + 0.04 fF/um x perimeter.
.subckt resh inp inn outp outn trim0 trim1 trim2 trim3 vcmi vcm trk trkb hold holdb vbp vbn vbcm q1 q1b q2 q2b vdd vss
XOTA gp gn outp outn cmc holdb vbp vbn vdd vss ota
XCMFB outp outn cmc vcm vbcm q1 q1b q2 q2b vdd vss cmfb
* ---- boosted trk and hold (cb about 4 times the loads: 10u and 18u of NMOS gate, k about 0.8)
XBT trk trkb vcm trkh vdd vss boost cb=110f
XBH hold holdb vcm holdh vdd vss boost cb=140f
* ---- OTA inputs to vcmi unless holding: NMOS W/L 2u/0.13u; in hold Vds is about 0 (virtual
* ground at vcmi), so the off switch leaks little onto the held charge
XNG1 gp holdb vcmi vss sg13_lv_nmos w=2u l=0.13u
XNG2 gn holdb vcmi vss sg13_lv_nmos w=2u l=0.13u
* ---- outputs shorted unless holding: TG W/L 4u/0.13u (N), 8u/0.13u (P); at ss_cold about
* 25 kOhm near vcm, tau about 50 ns against the microseconds of track and idle
XNS1 outp holdb outn vss sg13_lv_nmos w=4u l=0.13u
XPS1 outp hold outn vdd sg13_lv_pmos w=8u l=0.13u
* ---- Ch: cap_cmim 25.765u square = 1.000 pF, top plate on the OTA input
XCHP gn hp cap_cmim w=25.765u l=25.765u
XCHN gp hn cap_cmim w=25.765u l=25.765u
* track: boosted NMOS 4u/0.13u, PMOS 8u/0.13u: at most 1.9 kOhm over 0.25..0.85 V at ss_cold (sweep
* at gate 1.30 V: 7.7 kOhm for 1u/2u), tau with Ch 1.9 ns in the 100 ns window
XNT1 hp trkh inp vss sg13_lv_nmos w=4u l=0.13u
XPT1 hp trkb inp vdd sg13_lv_pmos w=8u l=0.13u
XNT2 hn trkh inn vss sg13_lv_nmos w=4u l=0.13u
XPT2 hn trkb inn vdd sg13_lv_pmos w=8u l=0.13u
* flip: boosted NMOS 8u/0.13u, PMOS 16u/0.13u, at most 1 kOhm at ss_cold: in the feedback path,
* the pole with Ch (about 160 MHz) stays far above the loop's unity gain (12u/24u unboosted, about
* 8 kOhm at ss_cold, put it near 20 MHz)
XNH1 hp holdh outp vss sg13_lv_nmos w=8u l=0.13u
XPH1 hp holdb outp vdd sg13_lv_pmos w=16u l=0.13u
XNH2 hn holdh outn vss sg13_lv_nmos w=8u l=0.13u
XPH2 hn holdb outn vdd sg13_lv_pmos w=16u l=0.13u
* ---- Ct fixed 145 fF: cap_cmim 9.78u square; bottom to the input on trk, to vcm on hold
XCT0P gn c0p cap_cmim w=9.78u l=9.78u
XCT0N gp c0n cap_cmim w=9.78u l=9.78u
* track: boosted NMOS 1u/0.13u, PMOS 2u/0.13u (7.7 kOhm, tau 1.6 ns with Ct up to 0.21 pF)
XNC0P1 c0p trkh inp vss sg13_lv_nmos w=1u l=0.13u
XPC0P1 c0p trkb inp vdd sg13_lv_pmos w=2u l=0.13u
XNC0N1 c0n trkh inn vss sg13_lv_nmos w=1u l=0.13u
XPC0N1 c0n trkb inn vdd sg13_lv_pmos w=2u l=0.13u
* hold: to vcm, where a boosted NMOS 1u/0.13u alone gives 5.2 kOhm (tau 1.1 ns)
XNC0P2 c0p holdh vcm vss sg13_lv_nmos w=1u l=0.13u
XNC0N2 c0n holdh vcm vss sg13_lv_nmos w=1u l=0.13u
* ---- trim units: 4/8/16/32 fF (cap_cmim 1.58u, 2.255u, 3.215u, 4.565u square), top plate through
* an NMOS 0.5u/0.13u on the bit (about 10 kOhm at vcmi, ss_cold: 0.3 ns with 32 fF)
XCU0P u0p c0p cap_cmim w=1.58u l=1.58u
XNU0P u0p trim0 gn vss sg13_lv_nmos w=0.5u l=0.13u
XCU1P u1p c0p cap_cmim w=2.255u l=2.255u
XNU1P u1p trim1 gn vss sg13_lv_nmos w=0.5u l=0.13u
XCU2P u2p c0p cap_cmim w=3.215u l=3.215u
XNU2P u2p trim2 gn vss sg13_lv_nmos w=0.5u l=0.13u
XCU3P u3p c0p cap_cmim w=4.565u l=4.565u
XNU3P u3p trim3 gn vss sg13_lv_nmos w=0.5u l=0.13u
XCU0N u0n c0n cap_cmim w=1.58u l=1.58u
XNU0N u0n trim0 gp vss sg13_lv_nmos w=0.5u l=0.13u
XCU1N u1n c0n cap_cmim w=2.255u l=2.255u
XNU1N u1n trim1 gp vss sg13_lv_nmos w=0.5u l=0.13u
XCU2N u2n c0n cap_cmim w=3.215u l=3.215u
XNU2N u2n trim2 gp vss sg13_lv_nmos w=0.5u l=0.13u
XCU3N u3n c0n cap_cmim w=4.565u l=4.565u
XNU3N u3n trim3 gp vss sg13_lv_nmos w=0.5u l=0.13u
.ends resh
