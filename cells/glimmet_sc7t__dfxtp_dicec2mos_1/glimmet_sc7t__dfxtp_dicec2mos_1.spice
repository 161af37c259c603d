* glimmet_sc7t__dfxtp_dicec2mos_1 -- positive-edge D flip-flop, DICE-C2MOS
* Hand-written schematic (Glimmet), 45 transistors (one of them the second output pull-up finger).
* Reconstruction of Fig. 9(b) of the PDFF-SE/SATG-SE paper (figure lost; rebuilt from its text):
*   "The DICE-C2MOS configuration does not produce differential signals, and hence separate inverter
*    pair is used on each datapath to improve the metastability in the master stage."
*   DICE needs in-phase signals written into X1 and X3 (here s_n0, s_n2) -> duplicated datapath (Calin et al. 1996).
* Blocks and origin:
*   clock   : CLK -> clkn -> clkb as in sky130_fd_sc_hd__dfxtp_1.
*   master  : two identical C2MOS datapaths A and B, each: C2MOS clocked inverter D -> m_a / m_b
*             (transparent CLK=0) stabilised by an inverter pair (forward inverter m_a -> m_ab, feedback m_ab -> m_a).
*             DEVIATION: the paper's feedback inverter is unclocked minimum size; with SKY130 hvt PMOS (~1/3 of
*             the NMOS current per um) a 2-stack hvt C2MOS pull-up cannot reliably overpower an unclocked
*             0.42 um keeper NMOS at ss/1.60 V, so the feedback inverter is clocked (closed while CLK=1, i.e.
*             during hold, where the cross-coupled pair resolves metastability).
*   slave   : two C2MOS clocked inverters m_a -> s_n0, m_b -> s_n2 (transparent CLK=1) writing a DICE cell
*             s_n0..s_n3 (Calin, Nicolaidis, Velazco, IEEE TNS 43(6) 1996). DICE rule: node k has its
*             pull-up gated by node k-1 and its pull-down gated by node k+1 (mod 4).
*             Per the paper, two clocked NMOS (XMSC0, XMSC2 = the paper's M5, M8), gate clkn, sit in series with the
*             pull-downs of the written nodes s_n0 and s_n2: they cut the NMOS that holds a 0 while the slave is
*             transparent, so 0->1 writes do not fight the cell.
*   output  : Q = inverter of s_n1.
* Layout-driven choices (7-track template, one gate-contact row; same function as before):
*   - in every clocked inverter (master input, master feedback, slave writers) the clocked transistor sits
*     next to the rail and the data transistor next to the output: n VGND-[clk]-x-[data]-out,
*     p VPWR-[clk']-y-[data]-out, so the data NMOS and PMOS share one gate column and the output contact.
*   - the DICE clocked NMOS already sit at VGND, under the data NMOS (s_n0-[s_n1]-s_c0-[clkn]-VGND).
*   - every device fits one finger (NMOS <= 0.535, PMOS <= 0.595): C2MOS stacks n 0.42 / p 0.535 (as the
*     laid-out dfxtp_c2mos_1), slave writers n 0.535 / p 0.595, output n 0.535 / p 2 x 0.535.
*   - the two datapaths keep separate stack nodes (no shared clocked device): a shared node would couple the
*     writes of s_n0 and s_n2, the sensitive pair.
* Storage nodes: master m_a, m_b (=!D), m_ab, m_bb (=D); slave DICE s_n0 = s_n2 = Q, s_n1 = s_n3 = !Q.
* Sensitive pairs (joint upset flips the DICE): (s_n0, s_n2) and (s_n1, s_n3). Any single node, and any
*   adjacent pair (s_n0,s_n1) (s_n1,s_n2) (s_n2,s_n3) (s_n3,s_n0), recovers. While CLK=1 the clocked NMOS
*   are off and the slave is driven, as the paper notes (protection for half of the cycle per node).
*   The master is not hardened (unhardened latch, as in the paper: tolerant cell in the slave only).
* SEU (benches/seu.py): every node of every DICE cell of this flip-flop is struck (both stored values,
*   both polarities, clock in the phase where that latch holds) at 3x the plain C2MOS Qcrit: the nodes of the .hints
*   `separate` lines. The master (m_a m_ab m_b m_bb: two plain C2MOS latches, as the paper hardens the slave only)
*   is not a DICE: its nodes get their own Qcrit in reports/seu.md, they are not part of the 3x requirement.
*   No resizing was needed (minimum 0.42 um DICE devices, as the paper); numbers in reports/seu.md.
.subckt glimmet_sc7t__dfxtp_dicec2mos_1 CLK D VGND VNB VPB VPWR Q
* clock inverters: CLK -> clkn -> clkb
XMNC1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMNC2 clkb clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC2 clkb clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* ---- master datapath A: C2MOS D -> m_a on while CLK=0 (clocked devices at the rails) ----
XMNA1 m_ax1 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA2 m_a D m_ax1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 m_ay1 clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMPA2 m_a D m_ay1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* forward inverter m_a -> m_ab
XMNA3 m_ab m_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA3 m_ab m_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* clocked feedback m_ab -> m_a, on while CLK=1
XMNA4 m_ax2 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA5 m_a m_ab m_ax2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA4 m_ay2 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPA5 m_a m_ab m_ay2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* ---- master datapath B (identical) ----
XMNB1 m_bx1 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB2 m_b D m_bx1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB1 m_by1 clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMPB2 m_b D m_by1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMNB3 m_bb m_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB3 m_bb m_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMNB4 m_bx2 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB5 m_b m_bb m_bx2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB4 m_by2 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPB5 m_b m_bb m_by2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* ---- slave C2MOS writers m_a -> s_n0, m_b -> s_n2, on while CLK=1 ----
XMSA1 s_ax1 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSA2 s_n0 m_a s_ax1 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSA3 s_ay1 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSA4 s_n0 m_a s_ay1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSB1 s_bx1 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSB2 s_n2 m_b s_bx1 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSB3 s_by1 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSB4 s_n2 m_b s_by1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
* ---- slave DICE (node k: pull-up gate s_n(k-1), pull-down gate s_n(k+1)) ----
XMSP0 s_n0 s_n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSN0 s_n0 s_n1 s_c0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSC0 s_c0 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSP1 s_n1 s_n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSN1 s_n1 s_n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSP2 s_n2 s_n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSN2 s_n2 s_n3 s_c2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSC2 s_c2 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSP3 s_n3 s_n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSN3 s_n3 s_n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter, Q = !s_n1 (pfet as two 0.535 fingers)
XMNQ Q s_n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPQ1 Q s_n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMPQ2 Q s_n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
.ends
