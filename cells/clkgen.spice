* clkgen: Klastep clock generator on vddd, own static CMOS gates from sg13_lv devices
.subckt clkgen clk run rsti_in trk_in hold_in p1 p1b p1d p1db p2 p2b p2d p2db pc q1 q1b q2 q2b rsti rstib trk trkb hold holdb trkd trkdb vddd vss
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
* trk: trkb 40 fF (W/L 1.2u/2.4u, as when it drove the track PMOS gates), trk 60 fF (1u/2u)
XMN_ta_trk trm pce trk_in vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_ta_trk trm pceb trk_in vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_trkb trkb trm vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP_trkb trkb trm vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMN_trk trk trkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP_trk trk trkb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XRK_trk trm trk vss rhigh w=0.5u l=34u
* ---- trkd = trk OR trk delayed = NAND(trkb, trkdlb): rises with trk, falls about 1 ns after it,
* so resh's track switches open after its OTA-side clamp (bottom-plate sampling), as p1d follows p1
* W/L 0.15u/1u NMOS, 0.15u/1u PMOS: trkdlb = trk delayed and inverted, as p1dlb
XMN_trkdl trkdlb trk vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMP_trkdl trkdlb trk vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1
* W/L 1.2u/0.13u NMOS (series, trkdlb's next to the output), 1u/0.13u PMOS (parallel): trkd 40 fF
* (the boost cell's input and trkdb's inverter)
XMNA_trkd trkd trkdlb trkd_x vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNB_trkd trkd_x trkb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMPA_trkd trkd trkdlb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMPB_trkd trkd trkb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
* W/L 1.2u/2.4u: trkdb 90 fF (the track PMOS gates and the boost cell's phb)
XMN_trkdb trkdb trkd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP_trkdb trkdb trkd vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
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
