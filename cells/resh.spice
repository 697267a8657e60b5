* resh: residue sample-and-hold, flip-around on its own ota and cmfb, with a 4-bit charge-transfer trim
.subckt resh inp inn outp outn trim0 trim1 trim2 trim3 vcmi vcm trk trkb trkd trkdb hold holdb rsti vbp vbn vbcm q1 q1b q2 q2b vdd vss
XOTA gp gn outp outn cmc holdb vbp vbn vdd vss ota
XCMFB outp outn cmc vcm vbcm q1 q1b q2 q2b vdd vss cmfb
* ---- boosted late trk and hold (cb about 4 times the loads: 10u and 18u of NMOS gate, k about 0.8)
XBT trkd trkdb vcm trkh vdd vss boost cb=110f
XBH hold holdb vcm holdh vdd vss boost cb=140f
* ---- OTA inputs to vcmi on the early trk, which opens them before the track switches (bottom-plate
* sampling). NMOS 4u/0.13u: 1.2 kOhm at 0.38 V, ss_cold (sweep 0.3u to 8u: 2.8 kOhm at 2u), in
* series with the track switch into Ch + Ct, tau 3.3 ns. Junctions from the kit's default areas
* (w x 0.34 um), on the held node.
XNG1 gp trk vcmi vss sg13_lv_nmos w=4u l=0.13u
XNG2 gn trk vcmi vss sg13_lv_nmos w=4u l=0.13u
* ---- the same in idle, from the end of hold until trk rises, so the OTA inputs do not float for
* microseconds between conversions (at an operating point they rest at 0.7 to 0.8 V, and the next
* trk dumps that on vcmi). A NOR latch set by trk and reset by hold or rsti keeps yb low through
* the gap. rsti is the sequencer's rst_int: high in idle from rst_n's release on, so the latch is
* reset before any conversion whatever state it powers up in, and low from trk's window to
* hold's, so it never meets trk.
* NOR latch: W/L 0.3u/0.13u (N), 0.6u/0.13u (P, two in series), 0.9u/0.13u (P, three in series):
* static levels
XNY1 y hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XNY2 y yb vss vss sg13_lv_nmos w=0.3u l=0.13u
XNY3 y rsti vss vss sg13_lv_nmos w=0.3u l=0.13u
XPY1 y hold y_x vdd sg13_lv_pmos w=0.9u l=0.13u
XPY3 y_x rsti y_x2 vdd sg13_lv_pmos w=0.9u l=0.13u
XPY2 y_x2 yb vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XNZ1 yb trk vss vss sg13_lv_nmos w=0.3u l=0.13u
XNZ2 yb y vss vss sg13_lv_nmos w=0.3u l=0.13u
XPZ1 yb trk yb_x vdd sg13_lv_pmos w=0.6u l=0.13u
XPZ2 yb_x y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* two NMOS 1u/0.13u in series a side, on holdb (at the OTA input: off through hold) and yb: 13 kOhm
* at 0.38 V, ss_cold (sweep), 19 ns with the input's 1.4 pF against at least 100 ns of idle
XNK1P gp holdb gi1 vss sg13_lv_nmos w=1u l=0.13u
XNK2P gi1 yb vcmi vss sg13_lv_nmos w=1u l=0.13u
XNK1N gn holdb gi2 vss sg13_lv_nmos w=1u l=0.13u
XNK2N gi2 yb vcmi vss sg13_lv_nmos w=1u l=0.13u
* ---- outputs shorted unless holding: TG W/L 4u/0.13u (N), 8u/0.13u (P); at ss_cold about
* 25 kOhm near vcm, tau about 50 ns against the microseconds of track and idle
XNS1 outp holdb outn vss sg13_lv_nmos w=4u l=0.13u
XPS1 outp hold outn vdd sg13_lv_pmos w=8u l=0.13u
* ---- Ch: cap_cmim 25.765u square = 1.000 pF, top plate on the OTA input
XCHP gn hp cap_cmim w=25.765u l=25.765u
XCHN gp hn cap_cmim w=25.765u l=25.765u
* track, on the late trk: boosted NMOS 4u/0.13u, PMOS 8u/0.13u: at most 1.9 kOhm over 0.25..0.85 V
* at ss_cold (sweep at gate 1.30 V: 7.7 kOhm for 1u/2u), tau with Ch 1.9 ns in the 100 ns window
XNT1 hp trkh inp vss sg13_lv_nmos w=4u l=0.13u
XPT1 hp trkdb inp vdd sg13_lv_pmos w=8u l=0.13u
XNT2 hn trkh inn vss sg13_lv_nmos w=4u l=0.13u
XPT2 hn trkdb inn vdd sg13_lv_pmos w=8u l=0.13u
* flip: boosted NMOS 8u/0.13u, PMOS 16u/0.13u, at most 1 kOhm at ss_cold: in the feedback path,
* the pole with Ch (about 160 MHz) stays far above the loop's unity gain (12u/24u unboosted, about
* 8 kOhm at ss_cold, put it near 20 MHz)
XNH1 hp holdh outp vss sg13_lv_nmos w=8u l=0.13u
XPH1 hp holdb outp vdd sg13_lv_pmos w=16u l=0.13u
XNH2 hn holdh outn vss sg13_lv_nmos w=8u l=0.13u
XPH2 hn holdb outn vdd sg13_lv_pmos w=16u l=0.13u
* ---- Ct fixed: cap_cmim 9.575u square, 139.0 fF (code 8 measures 1.177, resh deck at tt); bottom
* to the input on the late trk, to vcm on hold
XCT0P gn c0p cap_cmim w=9.575u l=9.575u
XCT0N gp c0n cap_cmim w=9.575u l=9.575u
* track: boosted NMOS 1u/0.13u, PMOS 2u/0.13u (7.7 kOhm, tau 1.6 ns with Ct up to 0.21 pF)
XNC0P1 c0p trkh inp vss sg13_lv_nmos w=1u l=0.13u
XPC0P1 c0p trkdb inp vdd sg13_lv_pmos w=2u l=0.13u
XNC0N1 c0n trkh inn vss sg13_lv_nmos w=1u l=0.13u
XPC0N1 c0n trkdb inn vdd sg13_lv_pmos w=2u l=0.13u
* hold: to vcm, where a boosted NMOS 1u/0.13u alone gives 5.2 kOhm (tau 1.1 ns)
XNC0P2 c0p holdh vcm vss sg13_lv_nmos w=1u l=0.13u
XNC0N2 c0n holdh vcm vss sg13_lv_nmos w=1u l=0.13u
* ---- trim bits' complements (static levels): W/L 0.3u/0.13u (N), 0.6u/0.13u (P)
XNI0 trim0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPI0 trim0b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI1 trim1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPI1 trim1b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI2 trim2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPI2 trim2b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI3 trim3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPI3 trim3b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* ---- trim units: 1, 2, 4, 8 units of cap_cmim 1.72u square (4.71 fF, 0.4% of the gain), each its
* own instance; bottom plates on Ct's, top plates of a bit on the OTA input when it is set and on
* vcmi when it is clear. Both switches pass only vcmi's level: NMOS 0.5u/0.13u, 16 kOhm at 0.38 V,
* ss_cold (sweep 0.3u to 8u), 0.6 ns with 8 units.
XCU0P0 u0p c0p cap_cmim w=1.72u l=1.72u
XNU0P u0p trim0 gn vss sg13_lv_nmos w=0.5u l=0.13u
XNV0P u0p trim0b vcmi vss sg13_lv_nmos w=0.5u l=0.13u
XCU1P0 u1p c0p cap_cmim w=1.72u l=1.72u
XCU1P1 u1p c0p cap_cmim w=1.72u l=1.72u
XNU1P u1p trim1 gn vss sg13_lv_nmos w=0.5u l=0.13u
XNV1P u1p trim1b vcmi vss sg13_lv_nmos w=0.5u l=0.13u
XCU2P0 u2p c0p cap_cmim w=1.72u l=1.72u
XCU2P1 u2p c0p cap_cmim w=1.72u l=1.72u
XCU2P2 u2p c0p cap_cmim w=1.72u l=1.72u
XCU2P3 u2p c0p cap_cmim w=1.72u l=1.72u
XNU2P u2p trim2 gn vss sg13_lv_nmos w=0.5u l=0.13u
XNV2P u2p trim2b vcmi vss sg13_lv_nmos w=0.5u l=0.13u
XCU3P0 u3p c0p cap_cmim w=1.72u l=1.72u
XCU3P1 u3p c0p cap_cmim w=1.72u l=1.72u
XCU3P2 u3p c0p cap_cmim w=1.72u l=1.72u
XCU3P3 u3p c0p cap_cmim w=1.72u l=1.72u
XCU3P4 u3p c0p cap_cmim w=1.72u l=1.72u
XCU3P5 u3p c0p cap_cmim w=1.72u l=1.72u
XCU3P6 u3p c0p cap_cmim w=1.72u l=1.72u
XCU3P7 u3p c0p cap_cmim w=1.72u l=1.72u
XNU3P u3p trim3 gn vss sg13_lv_nmos w=0.5u l=0.13u
XNV3P u3p trim3b vcmi vss sg13_lv_nmos w=0.5u l=0.13u
XCU0N0 u0n c0n cap_cmim w=1.72u l=1.72u
XNU0N u0n trim0 gp vss sg13_lv_nmos w=0.5u l=0.13u
XNV0N u0n trim0b vcmi vss sg13_lv_nmos w=0.5u l=0.13u
XCU1N0 u1n c0n cap_cmim w=1.72u l=1.72u
XCU1N1 u1n c0n cap_cmim w=1.72u l=1.72u
XNU1N u1n trim1 gp vss sg13_lv_nmos w=0.5u l=0.13u
XNV1N u1n trim1b vcmi vss sg13_lv_nmos w=0.5u l=0.13u
XCU2N0 u2n c0n cap_cmim w=1.72u l=1.72u
XCU2N1 u2n c0n cap_cmim w=1.72u l=1.72u
XCU2N2 u2n c0n cap_cmim w=1.72u l=1.72u
XCU2N3 u2n c0n cap_cmim w=1.72u l=1.72u
XNU2N u2n trim2 gp vss sg13_lv_nmos w=0.5u l=0.13u
XNV2N u2n trim2b vcmi vss sg13_lv_nmos w=0.5u l=0.13u
XCU3N0 u3n c0n cap_cmim w=1.72u l=1.72u
XCU3N1 u3n c0n cap_cmim w=1.72u l=1.72u
XCU3N2 u3n c0n cap_cmim w=1.72u l=1.72u
XCU3N3 u3n c0n cap_cmim w=1.72u l=1.72u
XCU3N4 u3n c0n cap_cmim w=1.72u l=1.72u
XCU3N5 u3n c0n cap_cmim w=1.72u l=1.72u
XCU3N6 u3n c0n cap_cmim w=1.72u l=1.72u
XCU3N7 u3n c0n cap_cmim w=1.72u l=1.72u
XNU3N u3n trim3 gp vss sg13_lv_nmos w=0.5u l=0.13u
XNV3N u3n trim3b vcmi vss sg13_lv_nmos w=0.5u l=0.13u
.ends resh
