Klastep reset: integrator state left after the reset windows, every corner
* INT1 and INT2 (cells/integrator.spice: ota with rst, cmfb, Ci pair, differential reset) with the
* loads they see in the channel, bias from the bench's 10 uA, free-running CMFB phases q1 q2 at
* 10 MHz. Each integrator is charged to a 0.55 V differential state by a step of an ideal source
* through its Cs (a 1.1 V differential step at Cs/Ci = 0.5), then reset as the frame does: the
* windows W(63) and W(0) before step 1 (200 ns) and the window W(32) before step 2 (100 ns). rsti
* rises and falls 1.4 ns after a clk fall, as the clock generator retimes it; as in the channel,
* rsti holds the OTAs' rst and the summing-node switches; the output shorts take the modulator's
* boosted reset line (cells/boost.spice), which boosts on each rising edge of rsti.
* The state left is printed scaled to a 0.55 V state before the reset.
*   5 ns to 1.0514 us   reset (the CMFBs settle); rsti rises after the supplies, as the sequencer
*                       raises rst_int after rst_n
*   1.2514 us           input step 0 -> +1.1 V: state about -0.55 V
*   1.5514 to 1.7514 us reset, two windows; v1 and v2 left are read just before rsti falls
*   1.9514 us           input step +1.1 -> 0 V: state about +0.55 V
*   2.2514 to 2.3514 us reset, one window; read again
.include cells/integrator.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias 10u
Xbias ibias vbp vbn vbcm vcmi vdd vss bias
* CMFB phases: q1 with clk high, q2 with clk low, 2.5 ns gaps
Vq1 q1 0 pulse(0 {vdd} 2.5n 0.2n 0.2n 47n 100n)
Vq1b q1b 0 pulse({vdd} 0 2.5n 0.2n 0.2n 47n 100n)
Vq2 q2 0 pulse(0 {vdd} 52.5n 0.2n 0.2n 47n 100n)
Vq2b q2b 0 pulse({vdd} 0 52.5n 0.2n 0.2n 47n 100n)
Vrst rsti 0 pwl(0 0 5n 0 5.3n {vdd} 1.0514u {vdd} 1.0516u 0 1.5514u 0 1.5516u {vdd} 1.7514u {vdd} 1.7516u 0
+ 2.2514u 0 2.2516u {vdd} 2.3514u {vdd} 2.3516u 0)
* the boosted reset line on rsti, as in the modulator (cells/modulator.spice)
Ervb rstib 0 vol='{vdd} - v(rsti)'
XBRS rsti rstib vcm rsth vdd vss boost cb=150f
* differential input through Cs: 0 -> 1.1 V at 1.2514 us, back to 0 at 1.9514 us (200 ps edges)
Vd vd 0 pwl(0 0 1.2514u 0 1.2516u 1.1 1.9514u 1.1 1.9516u 0)
Eip ip 0 vol='v(vcm) + 0.5*v(vd)'
Ein in 0 vol='v(vcm) - 0.5*v(vd)'

* INT1: Cs1 1.5 pF a side; load Cs2 0.4 pF + ffsum 0.2 pF a side
XI1 s1p s1n o1p o1n rsth rsti vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss integrator ci=3p
XCS1A ip s1p cap_cmim w=31.57u l=31.57u
XCS1B in s1n cap_cmim w=31.57u l=31.57u
XCL1A o1p vss cap_cmim w=19.95u l=19.95u
XCL1B o1n vss cap_cmim w=19.95u l=19.95u
* INT2: Cs2 0.4 pF a side; load ffsum 0.1 pF and the S/H's tracking caps (1.18 pF) a side
XI2 s2p s2n o2p o2n rsth rsti vcmi vbp vbn vbcm vcm q1 q1b q2 q2b vdd vss integrator ci=0.8p
XCS2A ip s2p cap_cmim w=16.28u l=16.28u
XCS2B in s2n cap_cmim w=16.28u l=16.28u
XCL2A o2p vss cap_cmim w=28.7u l=28.7u
XCL2B o2n vss cap_cmim w=28.7u l=28.7u

* the CMFB control nodes start at vbcm's typical level
.ic v(xi1.cmc)=0.3 v(xi2.cmc)=0.3
.save v(o1p) v(o1n) v(o2p) v(o2n)
.tran 0.5n 2.4u 0 1n uic

.control
run
let v1 = v(o1p) - v(o1n)
let v2 = v(o2p) - v(o2n)
meas tran v1_state FIND v1 AT=1.55u
meas tran v2_state FIND v2 AT=1.55u
meas tran v1_a FIND v1 AT=1.7510u
meas tran v2_a FIND v2 AT=1.7510u
meas tran v1_s2 FIND v1 AT=2.25u
meas tran v2_s2 FIND v2 AT=2.25u
meas tran v1_b FIND v1 AT=2.3510u
meas tran v2_b FIND v2 AT=2.3510u
* A failed measure keeps its old value, so each one is checked before it is used.
if length(v1_state) = 0 or length(v2_state) = 0 or length(v1_a) = 0 or length(v2_a) = 0 or length(v1_s2) = 0 or length(v2_s2) = 0 or length(v1_b) = 0 or length(v2_b) = 0
  echo ERROR: a measure of the reset deck failed
  let v1_a = unknown_vector_stops_the_run
end
* each state before a reset must be large; what is left is scaled to a 0.55 V state (the first
* reset's leftover adds to the second state)
if abs(v1_state) < 0.3 or abs(v2_state) < 0.3 or abs(v1_s2) < 0.3 or abs(v2_s2) < 0.3
  echo ERROR: an integrator did not reach its state before the reset
  let v1_a = unknown_vector_stops_the_run
end
* state before the reset
let v1_state_mv = 1e3*v1_state
let v2_state_mv = 1e3*v2_state
* after W(63) and W(0)
let v1_left_step1_mv = 550*abs(v1_a/v1_state)
let v2_left_step1_mv = 550*abs(v2_a/v2_state)
* after W(32)
let v1_left_step2_mv = 550*abs(v1_b/v1_s2)
let v2_left_step2_mv = 550*abs(v2_b/v2_s2)
print v1_state_mv v2_state_mv v1_left_step1_mv v2_left_step1_mv v1_left_step2_mv v2_left_step2_mv
.endc
.end
