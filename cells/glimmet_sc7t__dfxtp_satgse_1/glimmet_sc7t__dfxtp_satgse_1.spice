* glimmet_sc7t__dfxtp_satgse_1 -- positive-edge D flip-flop, SATG-SE (sense-amplifier transmission-gate, soft-error tolerant)
* Hand-written schematic (Glimmet), 45 transistors (one of them the second output pull-up finger).
* Reconstruction of Fig. 9(f) of the PDFF-SE/SATG-SE paper (figure lost; rebuilt from its text): "the master-stage
*   utilizes a cross-coupled inverter structure similar to the sense-amplifier flip-flop. Differential data is
*   being written into the flip-flop through two NMOS-pass transistors plus two additional discharge paths ...
*   The slave-stage composes of a differential path using transmission-gate switches to facilitate the usage of
*   the Quatro cell."
*   Uncertainty: medium. Sizing/ordering of the discharge paths and whether the slave TGs are buffered are guesses;
*   here the TGs are fed through two inverters (m_t1 -> m_b1, m_t2 -> m_b2) so that the slave's old state
*   cannot charge-share back into the master pair when the TGs open.
* clock   : CLK -> clkn -> clkb as in sky130_fd_sc_hd__dfxtp_1.
* input   : three inverters of the data path, all sized as the old data inverter (n 0.535 / p 0.595):
*           d_b = !D (source of the pass device of m_t2, as before), d_n = !D (gates only: discharge path XMND1 and
*           the next inverter), d_bb = !d_n (source of the pass device of m_t1). D drives gates only (XMND/XMPD,
*           XMNDN/XMPDN, XMND2).
*           Fix (was 41 transistors): the pass device XMNT1 had its source on the D pin itself (m_t1 <- D), so D
*           was a diffusion input: while CLK was low the cross-coupled pair m_t1/m_t2 pulled the D pin down to
*           0.26-0.35 V and, with D driven by glimmet_sc7t__inv_1, new data was not written (metastability bench:
*           Q did not follow D with 32 ns clock periods; the schematic behaved the same: D rising while CLK low
*           stuck at 0.26 V, tt). A pass source that has to rise is held low by the pair until the other side
*           flips, so it must feed nothing that the flip needs: with only d_bb = !d_b added (43 transistors), D
*           falling while CLK low left d_b at 0.33 V (tt), d_bb and the discharge gate of m_t1 never switched and
*           Q missed every 1->0 (18/24 edges, tt and ss). Hence d_n: the flip of each side needs only nodes that
*           no pass device loads (D falls: d_n rises -> XMND1 and d_bb falls -> XMNT1; D rises: D -> XMND2 and
*           d_b falls -> XMNT2). Added XMNDN/XMPDN, XMNDD/XMPDD.
* master  : transparent CLK=0 (clkn=1): NMOS pass d_bb -> m_t1, d_b -> m_t2; discharge paths m_t1 -> (gate d_n) -> (gate clkn)
*           -> VGND and m_t2 -> (gate D) -> (gate clkn) -> VGND; an unclocked cross-coupled inverter pair m_t1/m_t2
*           (n 0.535 / p 0.595, on the critical path, resolves metastability when the pass devices close at the rising edge).
*           m_t1 = D, m_t2 = !D.
* slave   : transparent CLK=1: m_b1 = !m_t1 -> TG -> s_n0 (=!Q), m_b2 = !m_t2 -> TG -> s_n1 (=Q); Quatro
*           (Jahinuzzaman et al.) A=s_n0 B=s_n1 C=s_n2 D=s_n3: A: up s_n3 / down s_n1; B: up s_n2 / down s_n0;
*           C: up s_n3 / down s_n1; D: up s_n2 / down s_n0; clocked NMOS XMSC0/XMSC1 (paper's M7, M8, gate clkn)
*           cut the pull-downs of A,B while CLK=1.
* output  : Q = inverter of s_n0.
* Layout-driven choices (7-track template, one gate-contact row; same function as before):
*   - the discharge paths and the Quatro pull-downs have their clocked NMOS at VGND and the data NMOS next to
*     the output (m_t1-[d_n]-m_d1-[clkn]-VGND, s_n0-[s_n1]-s_c0-[clkn]-VGND); the NMOS pass devices and the
*     slave transmission gates have no stack to order.
*   - every device fits one finger (NMOS <= 0.535, PMOS <= 0.595): master and slave n 0.535 / p 0.595, Quatro
*     0.42, clock inverters n 0.42 / p 0.535, output n 0.535 / p 2 x 0.535.
* Storage nodes: master m_t1/m_t2; slave Quatro s_n0..s_n3.
* Sensitive pairs: (s_n0, s_n2) and (s_n1, s_n3); same single 0->1 caveat as the other Quatro cells. Master unhardened.
* SEU sizing (benches/seu.py): the Quatro's weak strike is 0->1 on a written node (A or B, whichever
*   holds 0): it turns on the NMOS of B and D (or A and C), and the cell flips once D falls, C rises and B follows.
*   The written nodes' pull-down stacks (data NMOS + clocked NMOS) bound how far the strike lifts the node, so
*   they are doubled: XMSN0/XMSN1 (data, gates s_n1/s_n0) and XMSC0/XMSC1 (clkn)
*   are now two parallel identical 0.535 um devices each (one finger each; was one 0.42 um device each), the
*   "B"-suffixed twins. Everything else in the Quatro stays minimum (0.42). Measured on this schematic (pre-layout,
*   tr 5 ps / tf 50 ps pulse, quatroc2mos): weakest strike no flip at 26 fC tt (flip at 30), 16 fC ss (flip at 18);
*   needed 18.53 fC tt / 14.36 fC ss (3x C2MOS schematic Qcrit). Cost per Quatro cell: +4 NMOS, NMOS width +2.6 um
*   (4 x 0.42 -> 8 x 0.535); delay and power cost not measured yet (benches/meta.py before/after pending).
* SEU nodes: every node of every Quatro cell of this flip-flop is struck (both stored values, both polarities,
*   clock in the phase where that latch holds); the nodes of the .hints `separate` lines.
.subckt glimmet_sc7t__dfxtp_satgse_1 CLK D VGND VNB VPB VPWR Q
* clock inverters
XMNC1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMNC2 clkb clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC2 clkb clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* data inverters: d_b = !D (pass source of m_t2), d_n = !D (gates only)
XMND d_b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPD d_b D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMNDN d_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPDN d_n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
* d_bb = !d_n drives the pass device of m_t1 (D stays a gate input)
XMNDD d_bb d_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPDD d_bb d_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
* ==== master ====
XMNT1 m_t1 clkn d_bb VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMNT2 m_t2 clkn d_b VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMND1 m_t1 d_n m_d1 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMNF1 m_d1 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMND2 m_t2 D m_d2 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMNF2 m_d2 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMNX1 m_t1 m_t2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPX1 m_t1 m_t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMNX2 m_t2 m_t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPX2 m_t2 m_t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
* ==== slave ====
XMNB1 m_b1 m_t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPB1 m_b1 m_t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMNB2 m_b2 m_t2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPB2 m_b2 m_t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSTA1 s_n0 clkb m_b1 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSTA2 s_n0 clkn m_b1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSTB1 s_n1 clkb m_b2 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSTB2 s_n1 clkn m_b2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSP0 s_n0 s_n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSN0 s_n0 s_n1 s_c0 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSN0B s_n0 s_n1 s_c0 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSC0 s_c0 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSC0B s_c0 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSP1 s_n1 s_n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSN1 s_n1 s_n0 s_c1 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSN1B s_n1 s_n0 s_c1 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSC1 s_c1 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSC1B s_c1 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSP2 s_n2 s_n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSN2 s_n2 s_n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSP3 s_n3 s_n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSN3 s_n3 s_n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XMNQ Q s_n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPQ1 Q s_n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMPQ2 Q s_n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
.ends
