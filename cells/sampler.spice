* sampler: input network of the first integrator (INT1), both sides.
* Ports: vinp vinn shp shn vrefp vrefn vcmi vcm d db sel selb p1 p1b p1d p1db p2 p2b p2d p2db
*        xp xn outp outn vdd vss
*   vinp, vinn   input pins (500 ohm source), sampled through bootstrapped switches when sel low
*   shp, shn     residue S/H outputs, sampled through the boosted mux when sel high
*   vrefp, vrefn reference (0.925 V, 0.175 V); vcmi: OTA input common mode (0.3..0.4 V)
*   vcm          output common mode (0.55 V), the fixed level of the step-2 mux's boosted gate
*   d, db        comparator decision (held through p2); sel, selb: step-2 input select (level)
*   p1.. p2db    sampling phases and complements (p1d, p2d fall 1 ns after p1, p2)
*   xp, xn       the muxed nodes = the left (bottom) plates of Cs1, exported to ffsum (DR-2):
*                the selected input in p1, the reference in p2
*   outp, outn   INT1 summing nodes
* p1: xp tracks the selected input (switch on p1d), the right plate rp sits at vcmi (switch on p1);
* the sample is taken when p1 falls (bottom-plate sampling). p2: rp goes to outp (switch on p2),
* xp to vrefp if d = 1 or vrefn if d = 0 (switches on p2d); xn gets the opposite reference.
* Charge into INT1 (Ci1 3 pF): v1p - v1n += (Cs1/Ci1) [(x) - (+-vref)] = 0.5 (x - d Vref).
* All logic is static CMOS on vdd (vddd = vdd at every corner). NMOS bulks vss, PMOS bulks vdd.
* The step-2 mux passes 0.25..0.85 V and closes on xp left at vrefn (0.175 V) or vrefp by the DAC:
* its NMOS gate is a boosted copy of gsh at about vdd + 0.22 V (at most 0.175 V + vdd + 0.1 V), with
* a PMOS in parallel for the top of the range (R3-3, R3-10).
.subckt sampler vinp vinn shp shn vrefp vrefn vcmi vcm d db sel selb p1 p1b p1d p1db p2 p2b p2d p2db
+ xp xn outp outn vdd vss

* ---- phase gating (shared by both sides): sel steers p1d to one of two lines through a
* transmission gate, the other line is held at vss, and each complement is one inverter.
* The gate is sized from a sweep at ss_cold (p1d from a NAND-sized driver, transmission gate NMOS
* 0.3u to 2u with the PMOS twice as wide): 0.5u/1u brings gin up 0.18 ns and down 0.16 ns after
* p1d, the bootstrapped switch's gate 0.47 / 0.60 ns after (0.79 / 0.76 ns through the NOR gates
* used before), and loads p1d with about 15 fF more. Hold devices 0.5u, inverters 1u/2u, all
* L 0.13u; sel changes only while p1d is low, so the lines never glitch.
* gin = p1d when sel is low (bootstrapped switches), else vss; ginb its complement
XGIN1 gin selb p1d vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XGIN2 gin sel p1d vdd sg13_lv_pmos w=1u l=0.13u ng=1
XGIN3 gin sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XGIN5 ginb gin vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGIN6 ginb gin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* gsh = p1d when sel is high (transmission gates from shp, shn), else vss; gshb its complement
XGSH1 gsh sel p1d vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XGSH2 gsh selb p1d vdd sg13_lv_pmos w=1u l=0.13u ng=1
XGSH3 gsh selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XGSH5 gshb gsh vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGSH6 gshb gsh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* boosted gsh for the mux NMOS: cb 115 fF against the two 6u gates (k about 0.8)
XBSH gsh gshb vcm gshh vdd vss boost cb=115f

* ---- positive side ----
* input mux: pin through the bootstrapped switch (Ron <= 170 ohm), or shp through the boosted
* NMOS 6u/0.13u and a PMOS 16u/0.13u: about 1.3 kOhm at worst over 0.25..0.85 V at ss_cold (sweep
* at gate 1.30 V: 8 kOhm for 1u/2u near 0.65 V, where the gate, drawn down by the switches' channel
* charge, sits at 1.24 V), tau with Cs1 and the ffsum x cap about 2-4 ns in a 45 ns p1 (4u/8u left
* 0.18% there)
XBP vinp xp gin ginb vdd vss bootsw
XTPN shp gshh xp vss sg13_lv_nmos w=6u l=0.13u ng=1
XTPP shp gshb xp vdd sg13_lv_pmos w=16u l=0.13u ng=2
* DAC: xp to vrefp when d, to vrefn when db, each through a p2d switch in series with a d switch
* (no gating logic), straight onto Cs1's bottom plate. The DAC's time constant comes before the
* loop's own settling, so the switches are sized for it: PMOS 20u then 8u, about 0.5 kOhm at Vsg
* 0.925 V, ss; NMOS 8u then 4u, about 0.4 kOhm at Vgs 0.9 V, ss: tau with Cs1 about 0.8 ns.
XDPP xp p2db dpp vdd sg13_lv_pmos w=20u l=0.13u ng=4
XDPQ dpp db vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
XDPN xp p2d dpn vss sg13_lv_nmos w=8u l=0.13u ng=2
XDPO dpn db vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1
* Cs1 = 1.5 pF: 31.57u x 31.57u at 1.5 fF/um2 plus 40 aF/um fringe; top plate on the summing side (rp),
* bottom plate (larger parasitic) on the driven node xp
XCSP rpp xp cap_cmim w=31.57u l=31.57u
* right plate to vcmi on p1: NMOS 6u/0.13u, Vgs ~0.7 V at vcmi 0.4 V, ss: ~250 ohm; its charge
* injection is signal independent (rp at vcmi) and common to both sides
XRP1 rpp p1 vcmi vss sg13_lv_nmos w=6u l=0.13u ng=2
* right plate to the summing node on p2: same size (node at vcmi)
XRP2 rpp p2 outp vss sg13_lv_nmos w=6u l=0.13u ng=2

* ---- negative side (mirror; the DAC takes the opposite reference) ----
XBN vinn xn gin ginb vdd vss bootsw
XTNN shn gshh xn vss sg13_lv_nmos w=6u l=0.13u ng=1
XTNP shn gshb xn vdd sg13_lv_pmos w=16u l=0.13u ng=2
XDNP xn p2db dnp vdd sg13_lv_pmos w=20u l=0.13u ng=4
XDNQ dnp d vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
XDNN xn p2d dnn vss sg13_lv_nmos w=8u l=0.13u ng=2
XDNO dnn d vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1
XCSN rpn xn cap_cmim w=31.57u l=31.57u
XRN1 rpn p1 vcmi vss sg13_lv_nmos w=6u l=0.13u ng=2
XRN2 rpn p2 outn vss sg13_lv_nmos w=6u l=0.13u ng=2
.ends sampler
