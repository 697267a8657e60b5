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
* mismatch draw); gain = 1 + Ct/Ch, code 8 gives 1.177. Unselected units sit at vcm in both phases
* (no charge moved). Ch is on the OTA's inverting side: Ch_p (sampling inp) hangs from ota inn and
* flips to outp.
* Cap sides from C = 1.5 fF/um^2 x area + 0.04 fF/um x perimeter.
.subckt resh inp inn outp outn trim0 trim1 trim2 trim3 vcmi vcm trk trkb hold holdb vbp vbn vbcm q1 q1b q2 q2b vdd vss
XOTA gp gn outp outn cmc holdb vbp vbn vdd vss ota
XCMFB outp outn cmc vcm vbcm q1 q1b q2 q2b vdd vss cmfb
* ---- OTA inputs to vcmi unless holding: NMOS W/L 2u/0.13u; in hold Vds is about 0 (virtual
* ground at vcmi), so the off switch leaks little onto the held charge
XNG1 gp holdb vcmi vss sg13_lv_nmos w=2u l=0.13u
XNG2 gn holdb vcmi vss sg13_lv_nmos w=2u l=0.13u
* ---- outputs shorted unless holding: TG W/L 2u/0.13u (N), 4u/0.13u (P)
XNS1 outp holdb outn vss sg13_lv_nmos w=2u l=0.13u
XPS1 outp hold outn vdd sg13_lv_pmos w=4u l=0.13u
* ---- Ch: cap_cmim 25.765u square = 1.000 pF, top plate on the OTA input
XCHP gn hp cap_cmim w=25.765u l=25.765u
XCHN gp hn cap_cmim w=25.765u l=25.765u
* track: TG W/L 4u/0.13u (N), 8u/0.13u (P), about 300 Ohm against 1.18 pF
XNT1 hp trk inp vss sg13_lv_nmos w=4u l=0.13u
XPT1 hp trkb inp vdd sg13_lv_pmos w=8u l=0.13u
XNT2 hn trk inn vss sg13_lv_nmos w=4u l=0.13u
XPT2 hn trkb inn vdd sg13_lv_pmos w=8u l=0.13u
* flip: TG W/L 12u/0.13u (N), 24u/0.13u (P): in the feedback path; the pole of its Ron with Ch must stay
* far above the loop's unity gain at ss_cold (4u/8u cost 30 deg of phase margin there)
XNH1 hp hold outp vss sg13_lv_nmos w=12u l=0.13u
XPH1 hp holdb outp vdd sg13_lv_pmos w=24u l=0.13u
XNH2 hn hold outn vss sg13_lv_nmos w=12u l=0.13u
XPH2 hn holdb outn vdd sg13_lv_pmos w=24u l=0.13u
* ---- Ct fixed 145 fF: cap_cmim 9.78u square; bottom to the input on trk, to vcm on hold
XCT0P gn c0p cap_cmim w=9.78u l=9.78u
XCT0N gp c0n cap_cmim w=9.78u l=9.78u
* TG W/L 1u/0.13u (N), 2u/0.13u (P)
XNC0P1 c0p trk inp vss sg13_lv_nmos w=1u l=0.13u
XPC0P1 c0p trkb inp vdd sg13_lv_pmos w=2u l=0.13u
XNC0P2 c0p hold vcm vss sg13_lv_nmos w=1u l=0.13u
XPC0P2 c0p holdb vcm vdd sg13_lv_pmos w=2u l=0.13u
XNC0N1 c0n trk inn vss sg13_lv_nmos w=1u l=0.13u
XPC0N1 c0n trkb inn vdd sg13_lv_pmos w=2u l=0.13u
XNC0N2 c0n hold vcm vss sg13_lv_nmos w=1u l=0.13u
XPC0N2 c0n holdb vcm vdd sg13_lv_pmos w=2u l=0.13u
* ---- trim inverters: W/L 0.5u/0.13u (N), 1u/0.13u (P)
XNI0 trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPI0 trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI1 trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPI1 trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI2 trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPI2 trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI3 trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPI3 trim3b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
* ---- trim units: bottom to the input through TG(trk) and TG(trimk) in series when trk and the bit
* are high; to vcm through TG(hold) or TG(bit low); floating in the trk-hold gap when selected.
* TG W/L 0.5u/0.13u (N), 1u/0.13u (P): a 32 fF unit settles in well under a ns
* unit 0: 4 fF, cap_cmim 1.58u square
XCU0P gn t0p cap_cmim w=1.58u l=1.58u
XNU0P1 t0p trk m0p vss sg13_lv_nmos w=0.5u l=0.13u
XPU0P1 t0p trkb m0p vdd sg13_lv_pmos w=1u l=0.13u
XNU0P2 m0p trim0 inp vss sg13_lv_nmos w=0.5u l=0.13u
XPU0P2 m0p trim0b inp vdd sg13_lv_pmos w=1u l=0.13u
XNU0P3 t0p hold vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU0P3 t0p holdb vcm vdd sg13_lv_pmos w=1u l=0.13u
XNU0P4 t0p trim0b vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU0P4 t0p trim0 vcm vdd sg13_lv_pmos w=1u l=0.13u
XCU0N gp t0n cap_cmim w=1.58u l=1.58u
XNU0N1 t0n trk m0n vss sg13_lv_nmos w=0.5u l=0.13u
XPU0N1 t0n trkb m0n vdd sg13_lv_pmos w=1u l=0.13u
XNU0N2 m0n trim0 inn vss sg13_lv_nmos w=0.5u l=0.13u
XPU0N2 m0n trim0b inn vdd sg13_lv_pmos w=1u l=0.13u
XNU0N3 t0n hold vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU0N3 t0n holdb vcm vdd sg13_lv_pmos w=1u l=0.13u
XNU0N4 t0n trim0b vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU0N4 t0n trim0 vcm vdd sg13_lv_pmos w=1u l=0.13u
* unit 1: 8 fF, cap_cmim 2.255u square
XCU1P gn t1p cap_cmim w=2.255u l=2.255u
XNU1P1 t1p trk m1p vss sg13_lv_nmos w=0.5u l=0.13u
XPU1P1 t1p trkb m1p vdd sg13_lv_pmos w=1u l=0.13u
XNU1P2 m1p trim1 inp vss sg13_lv_nmos w=0.5u l=0.13u
XPU1P2 m1p trim1b inp vdd sg13_lv_pmos w=1u l=0.13u
XNU1P3 t1p hold vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU1P3 t1p holdb vcm vdd sg13_lv_pmos w=1u l=0.13u
XNU1P4 t1p trim1b vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU1P4 t1p trim1 vcm vdd sg13_lv_pmos w=1u l=0.13u
XCU1N gp t1n cap_cmim w=2.255u l=2.255u
XNU1N1 t1n trk m1n vss sg13_lv_nmos w=0.5u l=0.13u
XPU1N1 t1n trkb m1n vdd sg13_lv_pmos w=1u l=0.13u
XNU1N2 m1n trim1 inn vss sg13_lv_nmos w=0.5u l=0.13u
XPU1N2 m1n trim1b inn vdd sg13_lv_pmos w=1u l=0.13u
XNU1N3 t1n hold vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU1N3 t1n holdb vcm vdd sg13_lv_pmos w=1u l=0.13u
XNU1N4 t1n trim1b vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU1N4 t1n trim1 vcm vdd sg13_lv_pmos w=1u l=0.13u
* unit 2: 16 fF, cap_cmim 3.215u square
XCU2P gn t2p cap_cmim w=3.215u l=3.215u
XNU2P1 t2p trk m2p vss sg13_lv_nmos w=0.5u l=0.13u
XPU2P1 t2p trkb m2p vdd sg13_lv_pmos w=1u l=0.13u
XNU2P2 m2p trim2 inp vss sg13_lv_nmos w=0.5u l=0.13u
XPU2P2 m2p trim2b inp vdd sg13_lv_pmos w=1u l=0.13u
XNU2P3 t2p hold vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU2P3 t2p holdb vcm vdd sg13_lv_pmos w=1u l=0.13u
XNU2P4 t2p trim2b vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU2P4 t2p trim2 vcm vdd sg13_lv_pmos w=1u l=0.13u
XCU2N gp t2n cap_cmim w=3.215u l=3.215u
XNU2N1 t2n trk m2n vss sg13_lv_nmos w=0.5u l=0.13u
XPU2N1 t2n trkb m2n vdd sg13_lv_pmos w=1u l=0.13u
XNU2N2 m2n trim2 inn vss sg13_lv_nmos w=0.5u l=0.13u
XPU2N2 m2n trim2b inn vdd sg13_lv_pmos w=1u l=0.13u
XNU2N3 t2n hold vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU2N3 t2n holdb vcm vdd sg13_lv_pmos w=1u l=0.13u
XNU2N4 t2n trim2b vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU2N4 t2n trim2 vcm vdd sg13_lv_pmos w=1u l=0.13u
* unit 3: 32 fF, cap_cmim 4.565u square
XCU3P gn t3p cap_cmim w=4.565u l=4.565u
XNU3P1 t3p trk m3p vss sg13_lv_nmos w=0.5u l=0.13u
XPU3P1 t3p trkb m3p vdd sg13_lv_pmos w=1u l=0.13u
XNU3P2 m3p trim3 inp vss sg13_lv_nmos w=0.5u l=0.13u
XPU3P2 m3p trim3b inp vdd sg13_lv_pmos w=1u l=0.13u
XNU3P3 t3p hold vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU3P3 t3p holdb vcm vdd sg13_lv_pmos w=1u l=0.13u
XNU3P4 t3p trim3b vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU3P4 t3p trim3 vcm vdd sg13_lv_pmos w=1u l=0.13u
XCU3N gp t3n cap_cmim w=4.565u l=4.565u
XNU3N1 t3n trk m3n vss sg13_lv_nmos w=0.5u l=0.13u
XPU3N1 t3n trkb m3n vdd sg13_lv_pmos w=1u l=0.13u
XNU3N2 m3n trim3 inn vss sg13_lv_nmos w=0.5u l=0.13u
XPU3N2 m3n trim3b inn vdd sg13_lv_pmos w=1u l=0.13u
XNU3N3 t3n hold vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU3N3 t3n holdb vcm vdd sg13_lv_pmos w=1u l=0.13u
XNU3N4 t3n trim3b vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPU3N4 t3n trim3 vcm vdd sg13_lv_pmos w=1u l=0.13u
.ends resh
