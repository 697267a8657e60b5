Klastep stability: OTA loop gains (Middlebrook double injection) in INT1, INT2 and resh loops, and bias's replica loop
* Each loop is the shared ota + cmfb with the real capacitors (cap_cmim, so the cap corner applies)
* in the switch state of the loop's phase, built from the leaf cells with the same wiring as
* cells/integrator.spice and cells/resh.spice (the probe has to sit at the OTA's output pins, inside
* those levels). Probe: zero-volt sources Vz between each OTA output (y) and its network (x) and
* current sources Iz into x; the differential loop is excited antisymmetrically, the CM loop
* symmetrically; T = (Tv Ti - 1) / (Tv + Ti + 2).
* DC point: 1 GH inductors from behavioural sources give the summing nodes and cmc their DC
* feedback (summing nodes take -(outp - outn)/2 around vcmi; cmc = vbcm + outcm - vcm, the SC
* CMFB's rest condition); above 1 kHz they are open, so the AC loops are the real ones.
* vbcm enters the CM sources clamped to 0.1-0.5 V (it sits at 0.21-0.36 V): vbcm is the output of
* the replica loop in bias, and an unclamped copy lets the Newton iterations drag every OTA's cmc
* through that loop's excursions (the operating point then fails).
* CMFB caps: q2 state (CS in parallel with CF), the larger CM feedback factor.
*   INT1 integrating: Cs1 1.5 pF to the DAC side (AC ground), Ci1 3 pF, load Cs2 0.4 + ffsum 0.2 pF
*   INT2 in cycle 31: Ci2 0.8 pF (Cs2 open), load resh tracking Ch 1 pF + Ct 177 fF through the
*        track TG, + ffsum 0.1 pF
*   resh holding: Ch 1 pF through the flip TG, Ct and the code's units (code 8) to vcm,
*        load Cs1 1.5 pF + ffsum 0.1 pF

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vq1 q1 0 0
Vq1b q1b 0 {vdd}
Vq2 q2 0 {vdd}
Vq2b q2b 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}
* a boosted line's level while on (cells/boost.spice: vdd + 0.2 to 0.3 V over the corners)
Vhb hb 0 {vdd + 0.25}
Iref vdd ibias 10u
Xbias ibias vbp vbn vbcm vcmi vdd vss bias

* ---------------- INT1 integrating ----------------
XO1 s1p s1n y1p y1n c1 vss vbp vbn vdd vss ota
Vz1p x1p y1p dc 0 ac 0
Vz1n x1n y1n dc 0 ac 0
Iz1p 0 x1p dc 0 ac 0
Iz1n 0 x1n dc 0 ac 0
XF1 x1p x1n c1 vcm vbcm q1 q1b q2 q2b vdd vss cmfb
XCI1A s1p x1n cap_cmim w=44.72u l=44.72u
XCI1B s1n x1p cap_cmim w=44.72u l=44.72u
* reset switches off (as in integrator.spice)
XNR1A x1p lo x1n vss sg13_lv_nmos w=10u l=0.13u
XNR1B s1p lo vcmi vss sg13_lv_nmos w=4u l=0.13u
XNR1C s1n lo vcmi vss sg13_lv_nmos w=4u l=0.13u
* Cs1 1.5 pF (31.6u square), DAC side at AC ground
XCS1A s1p vcm cap_cmim w=31.57u l=31.57u
XCS1B s1n vcm cap_cmim w=31.57u l=31.57u
* load: Cs2 0.4 pF + ffsum 0.2 pF = 0.6 pF (19.95u square)
XCL1A x1p vss cap_cmim w=19.95u l=19.95u
XCL1B x1n vss cap_cmim w=19.95u l=19.95u
Lc1 c1 ec1 1e9
Ec1 ec1 0 vol='min(max(v(vbcm), 0.1), 0.5) + 0.5*(v(x1p)+v(x1n)) - {vcm}'
Ls1p s1p es1p 1e9
Es1p es1p 0 vol='v(vcmi) - 0.5*(v(x1p)-v(x1n))'
Ls1n s1n es1n 1e9
Es1n es1n 0 vol='v(vcmi) + 0.5*(v(x1p)-v(x1n))'

* ---------------- INT2 holding in cycle 31 ----------------
XO2 s2p s2n y2p y2n c2 vss vbp vbn vdd vss ota
Vz2p x2p y2p dc 0 ac 0
Vz2n x2n y2n dc 0 ac 0
Iz2p 0 x2p dc 0 ac 0
Iz2n 0 x2n dc 0 ac 0
XF2 x2p x2n c2 vcm vbcm q1 q1b q2 q2b vdd vss cmfb
XCI2A s2p x2n cap_cmim w=23.09u l=23.09u
XCI2B s2n x2p cap_cmim w=23.09u l=23.09u
XNR2A x2p lo x2n vss sg13_lv_nmos w=10u l=0.13u
XNR2B s2p lo vcmi vss sg13_lv_nmos w=4u l=0.13u
XNR2C s2n lo vcmi vss sg13_lv_nmos w=4u l=0.13u
* resh tracking: track switch (as in resh.spice: boosted NMOS, PMOS beside it) into Ch 1 pF and
* Ct 139 fF + the code's units (8 x 4.71 fF at code 8, here as one 37.7 fF capacitor), top
* plates at vcmi
XNT2A h2p hb x2p vss sg13_lv_nmos w=3u l=0.13u
XPT2A h2p lo x2p vdd sg13_lv_pmos w=6u l=0.13u
XNT2B h2n hb x2n vss sg13_lv_nmos w=3u l=0.13u
XPT2B h2n lo x2n vdd sg13_lv_pmos w=6u l=0.13u
XCH2A vcmi h2p cap_cmim w=25.765u l=25.765u
XCH2B vcmi h2n cap_cmim w=25.765u l=25.765u
XCT2A vcmi h2p cap_cmim w=9.575u l=9.575u
XCT2B vcmi h2n cap_cmim w=9.575u l=9.575u
XCU2A vcmi h2p cap_cmim w=4.96u l=4.96u
XCU2B vcmi h2n cap_cmim w=4.96u l=4.96u
* ffsum v2 cap 0.1 pF (8.11u square)
XCL2A x2p vss cap_cmim w=8.11u l=8.11u
XCL2B x2n vss cap_cmim w=8.11u l=8.11u
Lc2 c2 ec2 1e9
Ec2 ec2 0 vol='min(max(v(vbcm), 0.1), 0.5) + 0.5*(v(x2p)+v(x2n)) - {vcm}'
Ls2p s2p es2p 1e9
Es2p es2p 0 vol='v(vcmi) - 0.5*(v(x2p)-v(x2n))'
Ls2n s2n es2n 1e9
Es2n es2n 0 vol='v(vcmi) + 0.5*(v(x2p)-v(x2n))'

* ---------------- resh holding ----------------
* Ch_p hangs from ota inn (g3n) and flips to outp (as in resh.spice)
XO3 g3p g3n y3p y3n c3 vss vbp vbn vdd vss ota
Vz3p x3p y3p dc 0 ac 0
Vz3n x3n y3n dc 0 ac 0
Iz3p 0 x3p dc 0 ac 0
Iz3n 0 x3n dc 0 ac 0
XF3 x3p x3n c3 vcm vbcm q1 q1b q2 q2b vdd vss cmfb
XNG3A g3p lo vcmi vss sg13_lv_nmos w=2u l=0.13u
XNG3B g3n lo vcmi vss sg13_lv_nmos w=2u l=0.13u
XNS3 x3p lo x3n vss sg13_lv_nmos w=2u l=0.13u
XPS3 x3p hi x3n vdd sg13_lv_pmos w=4u l=0.13u
XCH3A g3n h3p cap_cmim w=25.765u l=25.765u
XCH3B g3p h3n cap_cmim w=25.765u l=25.765u
* flip switch as in resh.spice: boosted NMOS 8u, PMOS 16u
XNH3A h3p hb x3p vss sg13_lv_nmos w=8u l=0.13u
XPH3A h3p lo x3p vdd sg13_lv_pmos w=16u l=0.13u
XNH3B h3n hb x3n vss sg13_lv_nmos w=8u l=0.13u
XPH3B h3n lo x3n vdd sg13_lv_pmos w=16u l=0.13u
* Ct 139 fF + the code's units (8 x 4.71 fF at code 8, as one 37.7 fF capacitor), bottom plates
* at vcm in hold; the unselected units hang on vcmi, not on the OTA's input
XCT3A g3n vcm cap_cmim w=9.575u l=9.575u
XCT3B g3p vcm cap_cmim w=9.575u l=9.575u
XCU3A g3n vcm cap_cmim w=4.96u l=4.96u
XCU3B g3p vcm cap_cmim w=4.96u l=4.96u
* load: step-2 Cs1 1.5 pF + ffsum x 0.1 pF = 1.6 pF (32.6u square)
XCL3A x3p vss cap_cmim w=32.6u l=32.6u
XCL3B x3n vss cap_cmim w=32.6u l=32.6u
Lc3 c3 ec3 1e9
Ec3 ec3 0 vol='min(max(v(vbcm), 0.1), 0.5) + 0.5*(v(x3p)+v(x3n)) - {vcm}'
Lg3p g3p eg3p 1e9
Eg3p eg3p 0 vol='v(vcmi) - 0.5*(v(x3p)-v(x3n))'
Lg3n g3n eg3n 1e9
Eg3n eg3n 0 vol='v(vcmi) + 0.5*(v(x3p)-v(x3n))'

* ---------------- replica loop in bias (vbcm) ----------------
* bias's zero-volt source VREP (from vbcm to the replica's CM-pair gate, rcm) takes the voltage
* injection, Irep the current injection into rcm; the loop carries vbcm's real load (three CMFBs).
Irep 0 xbias.rcm dc 0 ac 0

.save v(x1p) v(x1n) v(y1p) v(y1n) i(Vz1p) i(Vz1n)
.save v(x2p) v(x2n) v(y2p) v(y2n) i(Vz2p) i(Vz2n)
.save v(x3p) v(x3n) v(y3p) v(y3n) i(Vz3p) i(Vz3n)
.save v(vbcm) v(xbias.rcm) i(v.xbias.vrep)

.control
op
let ocm1 = 0.5*(v(x1p)+v(x1n))
let ocm2 = 0.5*(v(x2p)+v(x2n))
let ocm3 = 0.5*(v(x3p)+v(x3n))
print ocm1 ocm2 ocm3
* k: loop; m = 1 differential (n side in antiphase), m = 2 common mode
foreach k 1 2 3
  foreach m 1 2
    if $m = 1
      set ph = 180
    else
      set ph = 0
    end
    alter vz{$k}p acmag=1
    alter vz{$k}n acmag=1
    alter vz{$k}n acphase=$ph
    alter iz{$k}p acmag=0
    alter iz{$k}n acmag=0
    ac dec 40 10k 3g
    let tv = -v(y{$k}p)/v(x{$k}p)
    set pv = $curplot
    alter vz{$k}p acmag=0
    alter vz{$k}n acmag=0
    alter iz{$k}p acmag=1
    alter iz{$k}n acmag=1
    alter iz{$k}n acphase=$ph
    ac dec 40 10k 3g
    let ti = i(vz{$k}p)/(1 - i(vz{$k}p))
    let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
    let tph = cph(t)*180/pi
    meas ac fu when vdb(t)=0 fall=1
    meas ac phu find tph at=fu
    let pmv = 180 + phu
    let fuv = fu/1e6
    set pm_{$k}_{$m} = "$&pmv"
    set fu_{$k}_{$m} = "$&fuv"
    alter iz{$k}p acmag=0
    alter iz{$k}n acmag=0
    destroy $pv
  end
end
* replica loop: y = vbcm (the replica's output), x = rcm (its CM-pair gate); t0_rep_db is its gain
* at 1 kHz (vbcm's accuracy)
alter v.xbias.vrep acmag=1
ac dec 40 1k 3g
let tv = -v(vbcm)/v(xbias.rcm)
set pv = $curplot
alter v.xbias.vrep acmag=0
alter irep acmag=1
ac dec 40 1k 3g
let ti = i(v.xbias.vrep)/(1 - i(v.xbias.vrep))
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tph = cph(t)*180/pi
let tdb = vdb(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
meas ac t0_db find tdb at=1e3
let pmv = 180 + phu
let fuv = fu/1e6
set pm_rep = "$&pmv"
set fu_rep = "$&fuv"
set t0_rep = "$&t0_db"
alter irep acmag=0
destroy $pv
let pm_int1_deg = $pm_1_1
let pm_int2_deg = $pm_2_1
let pm_sh_deg = $pm_3_1
let pm_cm_deg = min(min($pm_1_2, $pm_2_2), $pm_3_2)
let fu_int1_mhz = $fu_1_1
let fu_int2_mhz = $fu_2_1
let fu_sh_mhz = $fu_3_1
let fu_cm1_mhz = $fu_1_2
let pm_cm1 = $pm_1_2
let pm_cm2 = $pm_2_2
let pm_cm3 = $pm_3_2
let pm_rep_deg = $pm_rep
let fu_rep_mhz = $fu_rep
let t0_rep_db = $t0_rep
print pm_int1_deg pm_int2_deg pm_sh_deg pm_cm_deg pm_rep_deg
print fu_rep_mhz t0_rep_db
print fu_int1_mhz fu_int2_mhz fu_sh_mhz fu_cm1_mhz pm_cm1 pm_cm2 pm_cm3
.endc
.end
