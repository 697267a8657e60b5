Klastep noise: OTA noise of INT1 and INT2 in their integrating loops, and the sampling capacitors
* Estimate of the input-referred noise of one conversion (architecture, "Budgets", DR-10):
* .noise of each integrator in its integrating phase (p2), with the real capacitors (cap_cmim, so
* the cap corner applies) and the shared ota + cmfb; the corner's capacitances of Cs1 and Cs2 from
* an AC run; benches/noise_post.py turns them into the budget's parts:
*   Cs1 kT/C: 4 kT/Cs1 a sample (x-referred), weighted by sum w^2 / (sum w)^2 = 0.0452 over step 1
*   Cs2 kT/C: 4 kT/Cs2 a sample at INT2's input, 0.5 / 108.75 to the input, over 30 cycles
*   OTA1, OTA2: the integrated differential noise of each loop's summing nodes. When p2 ends,
*   Cs keeps the charge Cs v(sum) of that instant: an error of v(sum) x-referred for INT1 (and
*   in v1 units for INT2), weighted as the capacitor of the same integrator. (The output's own
*   noise, (Ci + Cs + Cp)/Cs times larger, is not kept: the loop changes when p2 ends.) Step 2's noise reaches D divided by 128 g and is left out (< 1 uV).
* DC point: 1 GH inductors from behavioural sources give the summing nodes and cmc their DC
* feedback (as in stability.sp); above 1 kHz they are open, so the noise loops are the real ones.
* vbcm enters the CM sources clamped to 0.1-0.5 V, as in stability.sp (operating point).
* CMFB capacitors in their q2 state.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vq1 q1 0 0
Vq1b q1b 0 {vdd}
Vq2 q2 0 {vdd}
Vq2b q2b 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}
Iref vdd ibias 10u
Xbias ibias vbp vbn vbcm vcmi vdd vss bias

* ---- INT1 integrating: Cs1 left plates on the DAC reference (Vx1 drives the p side), Ci1 3 pF,
* load Cs2 0.4 pF + ffsum 0.2 pF ----
XO1 s1p s1n o1p o1n c1 vss vbp vbn vdd vss ota
XF1 o1p o1n c1 vcm vbcm q1 q1b q2 q2b vdd vss cmfb
XCI1A s1p o1n cap_cmim w=44.72u l=44.72u
XCI1B s1n o1p cap_cmim w=44.72u l=44.72u
XNR1A o1p lo o1n vss sg13_lv_nmos w=2u l=0.13u
XPR1A o1p hi o1n vdd sg13_lv_pmos w=4u l=0.13u
XNR1B s1p lo vcmi vss sg13_lv_nmos w=2u l=0.13u
XNR1C s1n lo vcmi vss sg13_lv_nmos w=2u l=0.13u
Vx1 l1p vcm dc 0 ac 1
XCS1A s1p l1p cap_cmim w=31.57u l=31.57u
XCS1B s1n vcm cap_cmim w=31.57u l=31.57u
XCL1A o1p vss cap_cmim w=19.95u l=19.95u
XCL1B o1n vss cap_cmim w=19.95u l=19.95u
Lc1 c1 ec1 1e9
Ec1 ec1 0 vol='min(max(v(vbcm), 0.1), 0.5) + 0.5*(v(o1p)+v(o1n)) - {vcm}'
Ls1p s1p es1p 1e9
Es1p es1p 0 vol='v(vcmi) - 0.5*(v(o1p)-v(o1n))'
Ls1n s1n es1n 1e9
Es1n es1n 0 vol='v(vcmi) + 0.5*(v(o1p)-v(o1n))'

* ---- INT2 integrating: Cs2 0.4 pF from v1 (Vx2 drives the p side), Ci2 0.8 pF, load ffsum
* v2 0.1 pF and resh's tracking input (off) ----
XO2 s2p s2n o2p o2n c2 vss vbp vbn vdd vss ota
XF2 o2p o2n c2 vcm vbcm q1 q1b q2 q2b vdd vss cmfb
XCI2A s2p o2n cap_cmim w=23.09u l=23.09u
XCI2B s2n o2p cap_cmim w=23.09u l=23.09u
XNR2A o2p lo o2n vss sg13_lv_nmos w=2u l=0.13u
XPR2A o2p hi o2n vdd sg13_lv_pmos w=4u l=0.13u
XNR2B s2p lo vcmi vss sg13_lv_nmos w=2u l=0.13u
XNR2C s2n lo vcmi vss sg13_lv_nmos w=2u l=0.13u
Vx2 l2p vcm dc 0 ac 1
XCS2A s2p l2p cap_cmim w=16.3u l=16.3u
XCS2B s2n vcm cap_cmim w=16.3u l=16.3u
XCL2A o2p vss cap_cmim w=8.11u l=8.11u
XCL2B o2n vss cap_cmim w=8.11u l=8.11u
Lc2 c2 ec2 1e9
Ec2 ec2 0 vol='min(max(v(vbcm), 0.1), 0.5) + 0.5*(v(o2p)+v(o2n)) - {vcm}'
Ls2p s2p es2p 1e9
Es2p es2p 0 vol='v(vcmi) - 0.5*(v(o2p)-v(o2n))'
Ls2n s2n es2n 1e9
Es2n es2n 0 vol='v(vcmi) + 0.5*(v(o2p)-v(o2n))'

* ---- the corner's Cs1 and Cs2 (same cap_cmim sizes), from their AC current at 1 MHz ----
Vcs1 tc1 0 dc 0 ac 1
XCM1 tc1 0 cap_cmim w=31.57u l=31.57u
Vcs2 tc2 0 dc 0 ac 1
XCM2 tc2 0 cap_cmim w=16.3u l=16.3u

.control
ac lin 1 1meg 1meg
let cs1_pf = abs(i(vcs1))/(2*pi*1e6)*1e12
let cs2_pf = abs(i(vcs2))/(2*pi*1e6)*1e12
let gain1 = abs(v(o1n,o1p))
let gain2 = abs(v(o2n,o2p))
print cs1_pf cs2_pf gain1 gain2
noise v(s1p,s1n) vx1 dec 20 1k 10g
setplot noise2
let ota1_sum_uv = onoise_total*1e6
print ota1_sum_uv
setplot noise1
wrdata noise1_density.txt onoise_spectrum
noise v(s2p,s2n) vx2 dec 20 1k 10g
setplot noise4
let ota2_sum_uv = onoise_total*1e6
print ota2_sum_uv
.endc
.end
