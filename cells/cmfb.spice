* cmfb: switched-capacitor common-mode feedback for the fully differential ota.
* Ports: outp outn cmc vcm vbcm q1 q1b q2 q2b vdd vss
*   outp outn  OTA outputs (sensed)            cmc   OTA common-mode control (gate of its steering PMOS)
*   vcm        output common-mode target       vbcm  cmc level at balance (from bias)
*   q1 q1b q2 q2b  free-running non-overlapping phases and complements (never gated, DR-6)
* CF (sense) from each output to cmc holds vcm - vbcm; on q1 each CS charges to vcm - vbcm, on q2 it
* is put in parallel with CF and refreshes it. At rest cmc = vbcm + (outp + outn)/2 - vcm.
* CS/CF = 0.5: a CM error falls by 1/3 a refresh, so start-up settles within about 1 us.
* Switches: transmission gates, minimum length (charge injection is common mode and equal on both
* sides). Near mid-rail at ss_cold a TG conducts only below threshold (about 180 kOhm for 1u/1u at
* 0.55 V, sweep at 1.08 V, -40 C), so they are sized for that corner: 1.5u/3u, about 50 kOhm,
* tau about 4 ns with CS in a 44 ns phase (0.5u/1u left 16% there).
.subckt cmfb outp outn cmc vcm vbcm q1 q1b q2 q2b vdd vss
* cap_cmim 10u x 10u: CF 152 fF each side, top plate on cmc (bottom-plate parasitic on the outputs)
XCFP cmc outp cap_cmim w=10u l=10u
XCFN cmc outn cap_cmim w=10u l=10u
* cap_cmim 7u x 7u: CS 75 fF each side, top plate on the vcm / output side
XCSP tp bp cap_cmim w=7u l=7u
XCSN tn bn cap_cmim w=7u l=7u
* q1: CS between vcm and vbcm. TG W/L 1.5u/0.13u (N), 3u/0.13u (P)
XN1 tp q1 vcm vss sg13_lv_nmos w=1.5u l=0.13u
XP1 tp q1b vcm vdd sg13_lv_pmos w=3u l=0.13u
XN2 bp q1 vbcm vss sg13_lv_nmos w=1.5u l=0.13u
XP2 bp q1b vbcm vdd sg13_lv_pmos w=3u l=0.13u
XN3 tn q1 vcm vss sg13_lv_nmos w=1.5u l=0.13u
XP3 tn q1b vcm vdd sg13_lv_pmos w=3u l=0.13u
XN4 bn q1 vbcm vss sg13_lv_nmos w=1.5u l=0.13u
XP4 bn q1b vbcm vdd sg13_lv_pmos w=3u l=0.13u
* q2: CS across CF (outputs to cmc), same TG sizes
XN5 tp q2 outp vss sg13_lv_nmos w=1.5u l=0.13u
XP5 tp q2b outp vdd sg13_lv_pmos w=3u l=0.13u
XN6 bp q2 cmc vss sg13_lv_nmos w=1.5u l=0.13u
XP6 bp q2b cmc vdd sg13_lv_pmos w=3u l=0.13u
XN7 tn q2 outn vss sg13_lv_nmos w=1.5u l=0.13u
XP7 tn q2b outn vdd sg13_lv_pmos w=3u l=0.13u
XN8 bn q2 cmc vss sg13_lv_nmos w=1.5u l=0.13u
XP8 bn q2b cmc vdd sg13_lv_pmos w=3u l=0.13u
.ends cmfb
