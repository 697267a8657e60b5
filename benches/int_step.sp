Klastep integrator step: INT1 and INT2 alone settle a differential output step to 0.05 % of the step
* The model's block run for each integrator's slew rate and linear time constant (model/extract.py):
* the loops alone, stepped from ideal sources. The settling rows time the steps through the real
* input networks in the macro (benches/settling.py).
* Integrators from cells/integrator.spice (ota + cmfb + Ci + differential reset), bias from the
* bench's 10 uA, CMFB phases q1/q2 at 10 MHz up to the measured step, which starts as q2 rises (as
* p2 does); q2 then stays high, so the measured window is one long integrating phase without the
* next cycle's CMFB refresh (that kick belongs to the next phase). Ideal phase sources drive the sampling
* capacitors' input side (bottom-plate side at the summing node throughout): a step of the
* differential input voltage D moves the output by D Cs/Ci, as the DAC and input switching do at p2.
*   INT1: Cs1 1.5 pF, Ci1 3 pF, load Cs2 0.4 + ffsum 0.2 pF per side; 0.3 V step (int1_ns) and
*         the full-scale 0.675 V step of DR-7 (int1_fs_ns), each from -step/2 to +step/2.
*   INT2: Cs2 0.4 pF, Ci2 0.8 pF, load ffsum 0.1 pF per side; 0.3 V step (int2_ns).
* The reset is released at 1 us (the CMFB has settled), a pre-step at 1.2 us puts each output at
* -step/2, the measured step starts at 1.553 us (just after q2 rises) with 200 ps edges. Settling
* time: last time |vout - final| exceeds 0.05 % of the step, final taken 300 ns later.
* int1_fs_90_ns: the 0.675 V step's time to within 10 % of the step (slewing, DR-7), reported;
* int2_fs_ns, int2_fs_90_ns: the same step on INT2 (the model's INT2 slew rate), reported.
.include cells/integrator.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias 10u
Xbias ibias vbp vbn vbcm vcmi vdd vss bias
Vq1 q1 0 pwl(0n {vdd} 46.8n {vdd} 47n 0 103n 0 103.2n {vdd} 146.8n {vdd} 147n 0 203n 0 203.2n {vdd} 246.8n {vdd} 247n 0 303n 0 303.2n {vdd} 346.8n {vdd} 347n 0 403n 0 403.2n {vdd} 446.8n {vdd} 447n 0 503n 0 503.2n {vdd} 546.8n {vdd} 547n 0 603n 0 603.2n {vdd} 646.8n {vdd} 647n 0 703n 0 703.2n {vdd} 746.8n {vdd} 747n 0 803n 0 803.2n {vdd} 846.8n {vdd} 847n 0 903n 0 903.2n {vdd} 946.8n {vdd} 947n 0 1003n 0 1003.2n {vdd} 1046.8n {vdd} 1047n 0 1103n 0 1103.2n {vdd} 1146.8n {vdd} 1147n 0 1203n 0 1203.2n {vdd} 1246.8n {vdd} 1247n 0 1303n 0 1303.2n {vdd} 1346.8n {vdd} 1347n 0 1403n 0 1403.2n {vdd} 1446.8n {vdd} 1447n 0)
Vq1b q1b 0 pwl(0n 0 46.8n 0 47n {vdd} 103n {vdd} 103.2n 0 146.8n 0 147n {vdd} 203n {vdd} 203.2n 0 246.8n 0 247n {vdd} 303n {vdd} 303.2n 0 346.8n 0 347n {vdd} 403n {vdd} 403.2n 0 446.8n 0 447n {vdd} 503n {vdd} 503.2n 0 546.8n 0 547n {vdd} 603n {vdd} 603.2n 0 646.8n 0 647n {vdd} 703n {vdd} 703.2n 0 746.8n 0 747n {vdd} 803n {vdd} 803.2n 0 846.8n 0 847n {vdd} 903n {vdd} 903.2n 0 946.8n 0 947n {vdd} 1003n {vdd} 1003.2n 0 1046.8n 0 1047n {vdd} 1103n {vdd} 1103.2n 0 1146.8n 0 1147n {vdd} 1203n {vdd} 1203.2n 0 1246.8n 0 1247n {vdd} 1303n {vdd} 1303.2n 0 1346.8n 0 1347n {vdd} 1403n {vdd} 1403.2n 0 1446.8n 0 1447n {vdd})
Vq2 q2 0 pwl(0n 0 53n 0 53.2n {vdd} 96.8n {vdd} 97n 0 153n 0 153.2n {vdd} 196.8n {vdd} 197n 0 253n 0 253.2n {vdd} 296.8n {vdd} 297n 0 353n 0 353.2n {vdd} 396.8n {vdd} 397n 0 453n 0 453.2n {vdd} 496.8n {vdd} 497n 0 553n 0 553.2n {vdd} 596.8n {vdd} 597n 0 653n 0 653.2n {vdd} 696.8n {vdd} 697n 0 753n 0 753.2n {vdd} 796.8n {vdd} 797n 0 853n 0 853.2n {vdd} 896.8n {vdd} 897n 0 953n 0 953.2n {vdd} 996.8n {vdd} 997n 0 1053n 0 1053.2n {vdd} 1096.8n {vdd} 1097n 0 1153n 0 1153.2n {vdd} 1196.8n {vdd} 1197n 0 1253n 0 1253.2n {vdd} 1296.8n {vdd} 1297n 0 1353n 0 1353.2n {vdd} 1396.8n {vdd} 1397n 0 1453n 0 1453.2n {vdd} 1496.8n {vdd} 1497n 0 1553n 0 1553.2n {vdd})
Vq2b q2b 0 pwl(0n {vdd} 53n {vdd} 53.2n 0 96.8n 0 97n {vdd} 153n {vdd} 153.2n 0 196.8n 0 197n {vdd} 253n {vdd} 253.2n 0 296.8n 0 297n {vdd} 353n {vdd} 353.2n 0 396.8n 0 397n {vdd} 453n {vdd} 453.2n 0 496.8n 0 497n {vdd} 553n {vdd} 553.2n 0 596.8n 0 597n {vdd} 653n {vdd} 653.2n 0 696.8n 0 697n {vdd} 753n {vdd} 753.2n 0 796.8n 0 797n {vdd} 853n {vdd} 853.2n 0 896.8n 0 897n {vdd} 953n {vdd} 953.2n 0 996.8n 0 997n {vdd} 1053n {vdd} 1053.2n 0 1096.8n 0 1097n {vdd} 1153n {vdd} 1153.2n 0 1196.8n 0 1197n {vdd} 1253n {vdd} 1253.2n 0 1296.8n 0 1297n {vdd} 1353n {vdd} 1353.2n 0 1396.8n 0 1397n {vdd} 1453n {vdd} 1453.2n 0 1496.8n 0 1497n {vdd} 1553n {vdd} 1553.2n 0)
Vrst rsti 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
Vrstb rstib 0 pwl(0 0 1u 0 1.0002u {vdd})

* differential input steps: vd = +D/2 at 1.2 us, -D/2 at 1.553 us (D = 2 x output step)
Vd1 vd1 0 pwl(0 0 1.2u 0 1.2002u 0.3 1.553u 0.3 1.5532u -0.3)
Vd2 vd2 0 pwl(0 0 1.2u 0 1.2002u 0.3 1.553u 0.3 1.5532u -0.3)
Vd3 vd3 0 pwl(0 0 1.2u 0 1.2002u 0.675 1.553u 0.675 1.5532u -0.675)
Vd4 vd4 0 pwl(0 0 1.2u 0 1.2002u 0.675 1.553u 0.675 1.5532u -0.675)
E1p i1p 0 vol='v(vcm) + 0.5*v(vd1)'
E1n i1n 0 vol='v(vcm) - 0.5*v(vd1)'
E2p i2p 0 vol='v(vcm) + 0.5*v(vd2)'
E2n i2n 0 vol='v(vcm) - 0.5*v(vd2)'
E3p i3p 0 vol='v(vcm) + 0.5*v(vd3)'
E3n i3n 0 vol='v(vcm) - 0.5*v(vd3)'
E4p i4p 0 vol='v(vcm) + 0.5*v(vd4)'
E4n i4n 0 vol='v(vcm) - 0.5*v(vd4)'

* INT1, 0.3 V step
XI1 s1p s1n o1p o1n rsti rsti vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss integrator ci=3p
XCS1A i1p s1p cap_cmim w=31.57u l=31.57u
XCS1B i1n s1n cap_cmim w=31.57u l=31.57u
XCL1A o1p vss cap_cmim w=19.95u l=19.95u
XCL1B o1n vss cap_cmim w=19.95u l=19.95u
* INT2, 0.3 V step
XI2 s2p s2n o2p o2n rsti rsti vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss integrator ci=0.8p
XCS2A i2p s2p cap_cmim w=16.28u l=16.28u
XCS2B i2n s2n cap_cmim w=16.28u l=16.28u
XCL2A o2p vss cap_cmim w=8.11u l=8.11u
XCL2B o2n vss cap_cmim w=8.11u l=8.11u
* INT1, 0.675 V step
XI3 s3p s3n o3p o3n rsti rsti vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss integrator ci=3p
XCS3A i3p s3p cap_cmim w=31.57u l=31.57u
XCS3B i3n s3n cap_cmim w=31.57u l=31.57u
XCL3A o3p vss cap_cmim w=19.95u l=19.95u
XCL3B o3n vss cap_cmim w=19.95u l=19.95u
* INT2, 0.675 V step: its own slew rate for the model (INT2's load differs from INT1's)
XI4 s4p s4n o4p o4n rsti rsti vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss integrator ci=0.8p
XCS4A i4p s4p cap_cmim w=16.28u l=16.28u
XCS4B i4n s4n cap_cmim w=16.28u l=16.28u
XCL4A o4p vss cap_cmim w=8.11u l=8.11u
XCL4B o4n vss cap_cmim w=8.11u l=8.11u

* Start: a settled operating point. Each cmc node is a gate on capacitors only (a floating node at
* DC), so for the operating point a behavioural conductance (1 mS, Bcm) ties it to the SC CMFB's
* rest condition, cmc = vbcm + output common mode - vcm: every output common mode starts at vcm and
* each CF at its rest charge vbcm - vcm. Vop takes the conductance to exactly zero between 1 and
* 1.1 ns, before anything moves; the CMFB alone holds the common mode from then on. q1 is high from
* t = 0, so the CS plates start on vcm and vbcm (floating plates failed the operating point). The
* reset holds the outputs shorted and the summing nodes at vcmi until 1 us.
Vop op 0 pwl(0 1 1n 1 1.1n 0)
Bcm1 xi1.cmc 0 i='1m*v(op)*(v(xi1.cmc) - v(vbcm) - 0.5*(v(o1p)+v(o1n)) + {vcm})'
Bcm2 xi2.cmc 0 i='1m*v(op)*(v(xi2.cmc) - v(vbcm) - 0.5*(v(o2p)+v(o2n)) + {vcm})'
Bcm3 xi3.cmc 0 i='1m*v(op)*(v(xi3.cmc) - v(vbcm) - 0.5*(v(o3p)+v(o3n)) + {vcm})'
Bcm4 xi4.cmc 0 i='1m*v(op)*(v(xi4.cmc) - v(vbcm) - 0.5*(v(o4p)+v(o4n)) + {vcm})'
.save v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(vcm)

.control
* step 0.2 ns (ngspice takes it as the largest step too): the settling times moved by 0.03 ns at most
* against 0.05 ns, at a quarter of the time (dev run at ss_hot)
tran 0.2n 1.86u 0.9u
let t2 = 1.553e-6
foreach k 1 2 3 4
  let vo = v(o{$k}p) - v(o{$k}n)
  meas tran vbefore find vo at=1.552e-6
  meas tran vfinal find vo at=1.853e-6
  meas tran ocm find v(o{$k}p) at=1.853e-6
  let stepv = vfinal - vbefore
  let err = abs(vo - vfinal) - 0.0005*abs(stepv)
  meas tran tlast when err=0 cross=last from=1.553e-6 to=1.85e-6
  let ts = (tlast - t2)*1e9
  let err10 = abs(vo - vfinal) - 0.1*abs(stepv)
  meas tran t10 when err10=0 cross=last from=1.553e-6 to=1.85e-6
  let tsl = (t10 - t2)*1e9
  set sl_{$k} = "$&tsl"
  let stp = stepv
  let ocme = (0.5*(v(o{$k}p)+v(o{$k}n)) - v(vcm))*1e3
  meas tran ocmerr find ocme at=1.853e-6
  set ts_{$k} = "$&ts"
  set st_{$k} = "$&stp"
  set cm_{$k} = "$&ocmerr"
end
let int1_ns = $ts_1
let int2_ns = $ts_2
let int1_fs_ns = $ts_3
let int1_fs_90_ns = $sl_3
let int2_fs_ns = $ts_4
let int2_fs_90_ns = $sl_4
let step1_v = $st_1
let step2_v = $st_2
let step3_v = $st_3
let step4_v = $st_4
let ocm_err1_mv = $cm_1
let ocm_err2_mv = $cm_2
* each step must have been the intended size, or the settling figure is void
if abs(abs(step1_v) - 0.3) > 0.03 or abs(abs(step2_v) - 0.3) > 0.03
  echo ERROR: an output step is not the intended size
  let int1_ns = unknown_vector_stops_the_run
end
if abs(abs(step3_v) - 0.675) > 0.06 or abs(abs(step4_v) - 0.675) > 0.06
  echo ERROR: an output step is not the intended size
  let int1_ns = unknown_vector_stops_the_run
end
print int1_ns int2_ns int1_fs_ns int1_fs_90_ns int2_fs_ns int2_fs_90_ns step1_v step2_v step3_v step4_v ocm_err1_mv ocm_err2_mv
.endc
.end
