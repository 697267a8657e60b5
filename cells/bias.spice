* bias: OTA bias voltages and common-mode levels from the bench's 10 uA.
* Ports: ibias vbp vbn vbcm vcmi vdd vss
*   ibias  10 uA flows in (bench: Iref vdd ibias 10u) into a diode-connected NMOS
*   vbn    NMOS mirror gate (L = 2u devices: 0.625 uA per um of width)
*   vbp    PMOS mirror gate (L = 0.5u devices: 0.83 uA per um of width)
*   vcmi   OTA input common mode, a mirrored 12 uA x rppd (about 0.36 V; 0.35-0.38 V over the corners),
*          decoupled with cap_cmim
*   vbcm   the cmc level at which the ota's first stage balances, from a replica of one half of the
*          ota's first stage at 1/4 (same L, same finger widths, input at vcmi, its own copies of the
*          ota's cascode-bias branches) whose output drives its own CM-pair gate. The ota's balance
*          moves with the corner (its PMOS and NMOS copies sit at other drain voltages than the bias
*          diodes: a plain copy of vbn left the output common mode -13 to +45 mV off vcm); the
*          replica moves with it, so the SC CMFB's rest point (cmc = vbcm + output common mode - vcm)
*          puts every OTA's output common mode within about 2 mV of vcm at every corner. The
*          replica's first-stage output (rx1) sits within about 60 mV of the ota's (x1n): the cascodes
*          keep that difference out of the balance.
*   vdd vss supplies
* Mirrors and one replica loop (a single operating point, dominant pole at rx1, unity gain about
* 2 MHz, phase margin 90-96 deg over the corners in the stability bench, which injects at VREP): no
* start-up circuit is needed. vbcm is held in a window of about -40/+25 mV
* around its operating value by the replica's output stage (XMR16-XMR19), so a replica that has not
* settled at power-up can't drive the CMFBs' target out of range.
* Ratio of the replica to the ota must follow any change of the ota's first stage or cascode bias.
* Power: 10 uA reference + 3 x 10 uA branches + about 50 uA in the replica: 0.11 mW at 1.2 V with
* the reference (0.06 mW before the replica; its 17 uA output branch is the largest part).
.subckt bias ibias vbp vbn vbcm vcmi vdd vss
* W/L 16u/2u: diode reference at 10 uA, Vgs about 0.3 V
XMN0 ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=4
* W/L 16u/2u: 10 uA into the PMOS diode
XMN1 vbp ibias vss vss sg13_lv_nmos w=16u l=2u ng=4
* W/L 16u/2u: vbn diode at 10 uA fed from vbp (its own net, so ibias stays the bench's pin); the
* density of every vbn device
XMN2 vbn vbn vss vss sg13_lv_nmos w=16u l=2u ng=4
* W/L 12u/0.5u: 10 uA into the vbn diode
XMP4 vbn vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
* W/L 12u/0.5u: PMOS diode at 10 uA, 0.83 uA/um keeps Vdsat low for the OTA tail at 1.08 V
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
* W/L 12u/0.5u: 10 uA into the vcmi resistor
XMP2 vcmi vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
* rppd 1u x 110u: about 28.5 kOhm; the mirror gives about 12.5 uA (its Vsd is 0.85 V against the
* diode's 0.45 V), vcmi about 0.36 V (rppd +-10 % over the corners)
XR1 vcmi vss vss rppd w=1u l=110u
* cap_cmim 82u x 82u: 10 pF decoupling on vcmi. Kicks from the samplers' bottom plates, and at
* power-up the integrators' output common mode (Ci, 7.6 pF a side in all, reaches vcmi through
* the reset switches): with 2.4 pF a 0.5 V common-mode swing lifted vcmi past 0.55 V, turned the
* input pairs off and held the outputs at the rail for about 1 us at ss_hot
XC1 vcmi vss cap_cmim w=82u l=82u
* ---- vbcm: replica of one half of the ota's first stage at 1/4 (same L, same finger widths) ----
* W/L 9u/0.5u ng 2: half of the input tail (72u) / 4, about 9 uA
XMR1 rtail vbp vdd vdd sg13_lv_pmos w=9u l=0.5u ng=2
* W/L 16u/0.5u ng 2: one input device (64u) / 4, gate at vcmi as in the loops
XMR2 rfn vcmi rtail vdd sg13_lv_pmos w=16u l=0.5u ng=2
* W/L 4u/0.5u ng 2: half of the CM tail (32u) / 4; the cmc-side half (gate vbcm, 32u / 8) and one
* reference half (gate vbn, into the folding node, 16u / 4)
XMR3 rctail vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMR4 vss rcm rctail vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMR5 rfn vbn rctail vdd sg13_lv_pmos w=4u l=0.5u ng=2
* W/L 22.5u/2u ng 4: folding sink (90u) / 4
XMR6 rfn vbn vss vss sg13_lv_nmos w=22.5u l=2u ng=4
* W/L 6u/1u ng 2: NMOS cascode (24u) / 4; W/L 8u/0.5u ng 2: PMOS cascode and PMOS load (32u) / 4
XMR7 rx1 rvcn rfn vss sg13_lv_nmos w=6u l=1u ng=2
XMR8 rx1 rvcp ran vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMR9 ran vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* cascode bias: full-size copies of the ota's two self-cascode branches (same gate voltages)
* W/L 3u/0.5u, 2u/1u, 0.5u/2u: as the ota's XMPB1, XMNB1, XMNB2
XMR10 rvcn vbp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1
XMR11 rvcn rvcn rnb vss sg13_lv_nmos w=2u l=1u ng=1
XMR12 rnb rvcn vss vss sg13_lv_nmos w=0.5u l=2u ng=1
* W/L 4u/2u, 3u/0.5u, 0.5u/2u: as the ota's XMNB3, XMPB3, XMPB4
XMR13 rvcp vbn vss vss sg13_lv_nmos w=4u l=2u ng=1
XMR14 rvcp rvcp rpb vdd sg13_lv_pmos w=3u l=0.5u ng=1
XMR15 rpb rvcp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
* inverting output stage that closes the loop onto the CM-pair gate (XMR4): rx1 up, XMR16 pulls
* more of XMR17's current out of the vbcm diode XMR18, vbcm down, the CM half feeds less into
* rfn, rx1 down. Gain about 0.4 into a low impedance (about 5 kOhm): vbcm's accuracy comes from the
* first stage's gain, and the loop has one dominant pole (XCR1 at rx1).
* W/L 3u/1u: common source at 8-11 uA, sized so that rx1 sits near the ota's x1n (its cascodes see
* the ota's drain voltages)
XMR16 vbcm rx1 rs vss sg13_lv_nmos w=3u l=1u ng=1
* W/L 20u/2u ng 5: about 15 uA limit on XMR16 (triode in normal operation): vbcm can't fall more than
* about 40 mV below its operating value while the replica settles
XMR19 rs vbn vss vss sg13_lv_nmos w=20u l=2u ng=5
* W/L 16u/0.5u ng 2: about 17 uA into vbcm; with XMR16 off, vbcm rises at most about 25 mV
XMR17 vbcm vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
* W/L 12u/2u ng 3: vbcm diode at 6-8 uA, near the vbn density: vbcm sits 10-25 mV below vbn
XMR18 vbcm vbcm vss vss sg13_lv_nmos w=12u l=2u ng=3
* zero-volt source from vbcm to XMR4's gate: the replica loop's probe point, where the stability
* bench injects (a loop that closes inside the cell has no pin to break it at)
VREP rcm vbcm 0
* cap_cmim 18u x 18u: 0.5 pF on rx1, the replica loop's dominant pole (the vbcm node's pole lies
* above 10 MHz)
XCR1 rx1 vss cap_cmim w=18u l=18u
* cap_cmim 20u x 20u: 0.6 pF on vbcm against the CMFBs' refresh charge (3 x 2 x 75 fF switched on q1)
XC2 vbcm vss cap_cmim w=20u l=20u
* cap_cmim 20u x 20u: vbp, vbn decoupling against supply and switching noise
XC3 vdd vbp cap_cmim w=20u l=20u
XC4 vbn vss cap_cmim w=20u l=20u
.ends bias
