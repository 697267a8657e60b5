* clkgen: Klastep clock generator, on vddd. Own static CMOS gates from sg13_lv devices only
* (94 transistors).
*
* Ports: clk run rsti_in trk_in hold_in p1 p1b p1d p1db p2 p2b p2d p2db pc
*        q1 q1b q2 q2b rsti rstib trk trkb hold holdb vddd vss
*   clk          10 MHz, 50 % duty: clk high = p1 (sample), clk low = p2 (integrate)
*   run, rsti_in, trk_in, hold_in
*                the sequencer's levels; they change a few ns after a rising clk edge
*   p1, p2       non-overlapping phases (gap 2 to 4 ns), each with its complement (b)
*   p1d, p2d     rise with p1, p2 and fall about 1 ns after them (bottom-plate sampling)
*   pc           comparator clock: rises about 1.1 ns after p1 falls (before p2 rises), falls at
*                the rising clk edge together with p2, well before p1 rises again
*   q1, q2       free-running non-overlapping CMFB phases, the same timing as p1, p2, never gated (DR-6)
*   rsti, rstib  the reset level, retimed, and its complement
*   trk, hold (and complements)
*                the levels, retimed; hold also selects step 2's input (the sequencer's
*                sel_res equals hold in every window)
*   vddd vss     digital supply and ground (NMOS bulks to vss, PMOS bulks to vddd)
* Loads assumed (benches/clkgen.sp): the gates each output drives in the channel at 1.3 fF/um of
* gate width (sg13_lv at L = 0.13 um, measured), times 1.5, plus 30 fF of wire, rounded up:
* p1 p2 100 fF, p1b 60, p2b 70, p1d p2d 40, p1db p2db 50, pc 50, q1 q2 40, q1b q2b 60,
* rsti 60, rstib 50, trk 60, trkb 90, hold 140, holdb 200 fF. Edges about 0.3 ns.
*
* Structure. A master non-overlap pair n1 (clk high) and n2 (clk low) from two cross-coupled NORs;
* each NOR sees the other's output through two long-channel inverters (the gap). The phases are
* the masters buffered (q1, q2: two inverters) or gated (p1 = NOR(q1b, run_ab), p2 = NOR(q2b,
* rbm): the same inverter + gate depth, so p and q have the same timing); each complement is
* one inverter from its true output. p1d = p1 OR (p1 through one long-channel inverter), i.e.
* NAND(p1b, p1dlb): it follows the gated p1, so it is gated with it and cannot glitch when run
* moves. The middle tap of the chain, s1a (n1 low for one slow stage, about 0.9 ns), ANDed with
* clk low gives pce, which opens the retiming latches and, gated by run_b, is pc.
* Latches are transmission gate + inverter; the A latch of run keeps its node with a weak
* long-channel keeper, the others through a resistor from their true output (the gate overrides
* either); each level latch's inverter is the complement driver and one more inverter the
* true output.
*
* Timing (cycle k: rising clk edge R(k), falling edge F(k) = R(k) + 50 ns; the sequencer sets its
* levels L(k) a few ns after R(k)):
*   A latches (run -> run_ab, rsti, trk, hold) are transparent while pce is high, i.e. from
*   about 1 ns after p1 falls at F(k) to R(k+1): they take L(k) there and hold it while clk is
*   high. The B latch (run_ab -> run_b) is transparent while q1 is high (clk high of cycle k+1,
*   from after p2d of cycle k has fallen) and holds while clk is low.
*   p1, p1d of cycle k+1 (clk high from R(k+1)) are gated by run_ab = not L(k);
*   p2, p2d, pc of cycle k+1 (clk low from F(k+1) to R(k+2)) are gated by run_b = L(k).
*   So p1 and p2 of cycle k+1 both follow the run level set just after R(k); a phase is either
*   whole or absent: run_ab changes only while q1 and p1 are low (p1d follows p1 and needs no
*   further care), run_b only while q2, p2 and pc are low and after p2d has fallen.
*   rsti, trk, hold change about 1.4 ns (tt; 1.25 to 2.15 ns over the corners) after p1 of
*   cycle k falls, after p1d has fallen (by 0.3 ns or more) and 0.3 ns or more before p2 rises,
*   i.e. between phases while clk is low; then they hold a whole cycle: L(k)
*   is in force from F(k) + 1.4 ns to F(k+1) + 1.4 ns, i.e. through p2 of cycle k and p1 of cycle
*   k+1 (p2 of cycle k+1 already sees L(k+1)). The timing is the brief's (captured at the falling
*   edge of cycle k).
*   Start-up: the latches have no reset (no reset port). With run low, run_ab is high after the
*   first clk-low half and run_b low after the following clk-high half; from then on every gated
*   phase is low. Benches start the latches defined: .ic on their nodes with tran ... uic.

.subckt clkgen clk run rsti_in trk_in hold_in p1 p1b p1d p1db p2 p2b p2d p2db pc q1 q1b q2 q2b rsti rstib trk trkb hold holdb vddd vss
*
* ---- clock input: clk itself drives n2's NOR; ckb = not clk
* W/L 0.5u/0.13u, 1u/0.13u: drives n1's NOR and the pce NAND (about 5 fF)
XMN_ckb ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP_ckb ckb clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
*
* ---- master non-overlap pair (free-running): n1 = NOR(ckb, d2) (clk high), n2 = NOR(clk, d1) (clk low)
* W/L 0.6u/0.13u NMOS, 2.4u/0.13u PMOS (series pair): drives q1b's inverter and a slow stage (about 20 fF)
XMNA_n1 n1 d2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB_n1 n1 ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPA_n1 n1 d2 n1_x vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMPB_n1 n1_x ckb vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
* W/L as n1's
XMNA_n2 n2 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB_n2 n2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPA_n2 n2 d1 n2_x vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMPB_n2 n2_x clk vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
*
* ---- non-overlap delays: two long-channel inverters a side, d1 = n1 delayed, d2 = n2 delayed.
* The gap (n1 fall to n2 rise) is stage 1's rise (its PMOS) plus stage 2's fall (its NMOS) plus a
* NOR; the other edges only have to finish within a half period, so the other device of each
* stage is narrow. Long channels vary less over the corners than minimum ones (stage delay ratio
* ff_hot to ss_hot about 1.5 at L = 1 um against 2.3 at 0.13 um): the gap is 2.3 ns at tt and
* ff_hot, 2.6 ns at ss_cold, 3.6 to 3.7 ns at ss_hot.
* W/L 0.15u/1.5u NMOS, 0.4u/1.5u PMOS: stage 1, about 0.9 ns (tt) into stage 2's long gate; s1a also opens the latches and pc
XMN_s1a s1a n1 vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1
XMP_s1a s1a n1 vddd vddd sg13_lv_pmos w=0.4u l=1.5u ng=1
* W/L 0.15u/2.7u NMOS, 0.15u/2.7u PMOS: stage 2, about 1.2 ns (tt) into the NOR
XMN_d1 d1 s1a vss vss sg13_lv_nmos w=0.15u l=2.7u ng=1
XMP_d1 d1 s1a vddd vddd sg13_lv_pmos w=0.15u l=2.7u ng=1
* W/L as stage 1, PMOS 0.35u/1.5u: s2a lacks s1a's extra load (the pce NAND), a narrower PMOS keeps both gaps equal
XMN_s2a s2a n2 vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1
XMP_s2a s2a n2 vddd vddd sg13_lv_pmos w=0.35u l=1.5u ng=1
* W/L as stage 2
XMN_d2 d2 s2a vss vss sg13_lv_nmos w=0.15u l=2.7u ng=1
XMP_d2 d2 s2a vddd vddd sg13_lv_pmos w=0.15u l=2.7u ng=1
*
* ---- CMFB phases (never gated): q1b = not n1, q1 = not q1b; q2b, q2 the same from n2
* W/L 1.4u/2.8u: q1b 60 fF + q1's inverter + p1's NOR + the B latch gate (about 80 fF)
XMN_q1b q1b n1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
XMP_q1b q1b n1 vddd vddd sg13_lv_pmos w=2.8u l=0.13u ng=1
* W/L 0.8u/1.6u: q1 40 fF + the B latch gate
XMN_q1 q1 q1b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP_q1 q1 q1b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
* W/L 1.4u/2.8u: q2b 60 fF + q2's inverter + p2's NOR (about 75 fF)
XMN_q2b q2b n2 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
XMP_q2b q2b n2 vddd vddd sg13_lv_pmos w=2.8u l=0.13u ng=1
* W/L 0.8u/1.6u: q2 40 fF
XMN_q2 q2 q2b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP_q2 q2 q2b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
*
* ---- p1 = NOR(q1b, run_ab) = n1 AND NOT run_ab, driving p1 (100 fF + p1b's inverter + the p1d delay, about 110 fF)
* W/L 2u/0.13u NMOS (parallel), 7u/0.13u PMOS (series, q1b's next to the output): 0.3 ns edges at 1.08 V
XMNA_p1 p1 q1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNB_p1 p1 run_ab vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPA_p1 p1 q1b p1_x vddd sg13_lv_pmos w=7u l=0.13u ng=1
XMPB_p1 p1_x run_ab vddd vddd sg13_lv_pmos w=7u l=0.13u ng=1
* W/L 1u/2u: p1b 60 fF + p1d's NAND
XMN_p1b p1b p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP_p1b p1b p1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
* ---- p1d = p1 OR p1 delayed = NAND(p1b, p1dlb): rises with p1 (one gate later), falls about
* 1 ns after p1 when p1dlb rises
* W/L 0.15u/1u NMOS, 0.15u/1u PMOS: p1dlb = p1 delayed and inverted, about 0.85 ns (tt) into the NAND
XMN_p1dl p1dlb p1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMP_p1dl p1dlb p1 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1
* W/L 1.2u/0.13u NMOS (series, p1dlb's next to the output), 1u/0.13u PMOS (parallel): p1d 40 fF + p1db's inverter
XMNA_p1d p1d p1dlb p1d_x vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNB_p1d p1d_x p1b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMPA_p1d p1d p1dlb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMPB_p1d p1d p1b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
* W/L 0.8u/1.6u: p1db 50 fF
XMN_p1db p1db p1d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP_p1db p1db p1d vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
*
* ---- p2 = NOR(q2b, rbm) = n2 AND run_b: as p1
XMNA_p2 p2 q2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNB_p2 p2 rbm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPA_p2 p2 q2b p2_x vddd sg13_lv_pmos w=7u l=0.13u ng=1
XMPB_p2 p2_x rbm vddd vddd sg13_lv_pmos w=7u l=0.13u ng=1
* W/L 1.2u/2.4u: p2b 70 fF + p2d's NAND
XMN_p2b p2b p2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP_p2b p2b p2 vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
* ---- p2d = NAND(p2b, p2dlb): as p1d
XMN_p2dl p2dlb p2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMP_p2dl p2dlb p2 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1
XMNA_p2d p2d p2dlb p2d_x vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNB_p2d p2d_x p2b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMPA_p2d p2d p2dlb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMPB_p2d p2d p2b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMN_p2db p2db p2d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP_p2db p2db p2d vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
*
* ---- latch clock: pceb = NAND(ckb, s1a), low while clk is low and n1 has been low for one slow
* stage (free-running); pce = not pceb
* W/L 0.4u (s1a), 0.6u (ckb) NMOS in series, 0.3u (s1a), 0.5u (ckb) PMOS: s1a's input kept small (it loads the gap chain); five gate PMOS, pce's inverter, pc's NOR (about 12 fF)
XMNA_pce pceb s1a pce_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMNB_pce pce_x ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPA_pce pceb s1a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB_pce pceb ckb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1
* W/L 0.4u/0.8u: five gate NMOS
XMN_pce pce pceb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP_pce pce pceb vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
* ---- pc = NOR(pceb, rbm) = pce AND run_b: 50 fF
* W/L 1u/0.13u NMOS (parallel), 4u/0.13u PMOS (series, pceb's next to the output)
XMNA_pc pc pceb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNB_pc pc rbm vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPA_pc pc pceb pc_x vddd sg13_lv_pmos w=4u l=0.13u ng=1
XMPB_pc pc_x rbm vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1
*
* ---- retiming latches. Transmission gate W 0.3u/0.3u at L 0.13u: passes the level into the
* latch node (a few fF; rbm about 20 fF) within its half and overrides the keeper or resistor;
* keeper W/L 0.15u/1u both devices: a few uA at most, holds the node while the gate is off.
* A latch run: ram = run (transparent while pce is high), run_ab = not ram
XMN_ta_run ram pce run vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_ta_run ram pceb run vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
* W/L 0.5u/1u: run_ab drives p1's NOR and the B latch (about 10 fF)
XMN_run_ab run_ab ram vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP_run_ab run_ab ram vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
* keeper
XMN_ka_run ram run_ab vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMP_ka_run ram run_ab vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1
* B latch run: rbm = run_ab (transparent while q1 is high) drives p2's and pc's NORs itself
* (about 20 fF of gate, charged by the transmission gate within q1); run_b = not rbm, run_bb =
* not run_b holds rbm through a resistor as in the level latches below (no keeper inverter)
XMN_tb_run rbm q1 run_ab vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_tb_run rbm q1b run_ab vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
* W/L 0.3u/0.6u: run_b drives run_bb's inverter
XMN_run_b run_b rbm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_run_b run_b rbm vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
* W/L 0.5u/1u, as when it drove the NORs: now the resistor alone
XMN_run_bb run_bb run_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP_run_bb run_bb run_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XRK_run rbm run_bb vss rhigh w=0.5u l=34u
*
* ---- level latches (A, transparent while pce is high): xm = X_in; Xb = not xm drives the
* complement; X = not Xb drives the level and holds xm through a resistor (rhigh 0.5u x 34u, about
* 100 kOhm), which saves each latch its keeper inverter: X is already xm's level, and the
* transmission gate overrides the resistor. Length from a sweep at ss_cold (clkgen bench, 8u to
* 136u): the level edges came 0.12 / 0.29 / 0.36 / 0.40 / 0.40 ns before q2 rises at 8u / 17u /
* 24u / 34u / 68u (0.27 ns with the keeper inverters); 34u is the shortest at the full margin.
* rsti: rstib 50 fF (W/L 0.8u/1.6u), rsti 60 fF (1u/2u)
XMN_ta_rst rsm pce rsti_in vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_ta_rst rsm pceb rsti_in vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_rstib rstib rsm vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP_rstib rstib rsm vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMN_rsti rsti rstib vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP_rsti rsti rstib vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XRK_rst rsm rsti vss rhigh w=0.5u l=34u
* trk: trkb 90 fF (W/L 1.2u/2.4u), trk 60 fF (1u/2u)
XMN_ta_trk trm pce trk_in vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_ta_trk trm pceb trk_in vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_trkb trkb trm vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP_trkb trkb trm vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMN_trk trk trkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP_trk trk trkb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XRK_trk trm trk vss rhigh w=0.5u l=34u
* hold: holdb 200 fF (W/L 2.5u/5u), hold 140 fF (2u/4u); hold also drives the step-2 select of
* the sampler (the sequencer's sel_res equals hold in every window), so it has no latch of its own
XMN_ta_hold hom pce hold_in vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_ta_hold hom pceb hold_in vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_holdb holdb hom vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMP_holdb holdb hom vddd vddd sg13_lv_pmos w=5u l=0.13u ng=1
XMN_hold hold holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP_hold hold holdb vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1
XRK_hold hom hold vss rhigh w=0.5u l=34u
.ends clkgen
