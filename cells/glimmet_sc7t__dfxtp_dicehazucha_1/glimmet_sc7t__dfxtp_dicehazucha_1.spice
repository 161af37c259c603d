* glimmet_sc7t__dfxtp_dicehazucha_1 -- positive-edge D flip-flop, DICE-Hazucha (two cascaded SER-tolerant latches)
* Hand-written schematic (Glimmet), 43 transistors (one of them the second output pull-up finger).
* Reconstruction of Fig. 9(c) of the PDFF-SE/SATG-SE paper (figure lost; rebuilt from its text): "A special
*   soft-error robust latch based on transmission-gate and DICE cell was proposed in [6] (Hazucha et al.). We
*   modify the design slightly to create a Hazucha flip-flop ... by cascading two identical latches."
* One latch (used twice): two separate input inverters (one per datapath, so one strike cannot corrupt both
*   write inputs), two transmission gates writing the two in-phase DICE nodes n0 and n2, and a DICE cell
*   (Calin et al. 1996; node k: pull-up gated by n(k-1), pull-down gated by n(k+1)) with the paper's two clocked
*   NMOS in series with the pull-downs of n0 and n2 (off while that latch is transparent).
*   Uncertainty: Hazucha's original latch details (which DICE devices are clocked, whether the inputs are buffered)
*   are from memory of the cited work; the master->slave link is through the slave's own input inverters.
* clock   : CLK -> clkn -> clkb as in sky130_fd_sc_hd__dfxtp_1.
* master  : transparent CLK=0: D -> m_ia/m_ib (=!D) -> TG -> m_n0/m_n2 (=!D); m_n1 = m_n3 = D. Cut NMOS gate clkb.
* slave   : transparent CLK=1: m_n1 -> s_ia, m_n3 -> s_ib (=!D) -> TG -> s_n0/s_n2 (=!Q); s_n1 = s_n3 = Q. Cut NMOS gate clkn.
* output  : Q = inverter of s_n0.
* Layout-driven choices (7-track template, one gate-contact row; same function as before):
*   - the DICE clocked NMOS sit at VGND under the data NMOS (n0-[n1]-c0-[clk]-VGND), as the clocked devices of
*     the C2MOS cells; the transmission gates have no stack to order (their NMOS and PMOS gates are the two
*     clock phases, two single-sided gate columns sharing the TG's two contacts).
*   - every device fits one finger (NMOS <= 0.535, PMOS <= 0.595): input inverters and TGs n 0.535 / p 0.595,
*     DICE 0.42, clock inverters n 0.42 / p 0.535, output n 0.535 / p 2 x 0.535.
*   - the two datapaths of each latch keep separate input inverters and TGs (sharing would couple the writes
*     of the sensitive pair n0/n2).
* Storage nodes: master DICE m_n0..m_n3, slave DICE s_n0..s_n3.
* Sensitive pairs (joint upset flips that DICE): master (m_n0, m_n2), (m_n1, m_n3); slave (s_n0, s_n2), (s_n1, s_n3).
*   Single nodes and adjacent pairs recover. Each latch is protected while it holds (its clocked NMOS on).
* SEU (benches/seu.py): every node of every DICE cell of this flip-flop is struck (both stored values,
*   both polarities, clock in the phase where that latch holds) at 3x the plain C2MOS Qcrit: the nodes of the .hints
*   `separate` lines. Both latches hold state in a DICE: master m_n0..m_n3 (struck while CLK=1) and slave s_n0..s_n3
*   (struck while CLK=0).
*   No resizing was needed (minimum 0.42 um DICE devices, as the paper); numbers in reports/seu.md.
.subckt glimmet_sc7t__dfxtp_dicehazucha_1 CLK D VGND VNB VPB VPWR Q
* clock inverters: CLK -> clkn -> clkb
XMNC1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMNC2 clkb clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC2 clkb clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* ==== master latch (transparent CLK=0) ====
* input inverters, one per datapath
XMMIA1 m_ia D VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMIA2 m_ia D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMMIB1 m_ib D VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMIB2 m_ib D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
* transmission gates m_ia -> m_n0, m_ib -> m_n2 (NMOS gate clkn, PMOS gate clkb)
XMMTA1 m_n0 clkn m_ia VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMTA2 m_n0 clkb m_ia VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMMTB1 m_n2 clkn m_ib VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMTB2 m_n2 clkb m_ib VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
* master DICE, clocked NMOS (gate clkb) at VGND below the pull-downs of m_n0 and m_n2
XMMP0 m_n0 m_n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMMN0 m_n0 m_n1 m_c0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMMC0 m_c0 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMMP1 m_n1 m_n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMMN1 m_n1 m_n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMMP2 m_n2 m_n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMMN2 m_n2 m_n3 m_c2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMMC2 m_c2 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMMP3 m_n3 m_n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMMN3 m_n3 m_n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ==== slave latch (transparent CLK=1) ====
XMSIA1 s_ia m_n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSIA2 s_ia m_n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSIB1 s_ib m_n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSIB2 s_ib m_n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSTA1 s_n0 clkb s_ia VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSTA2 s_n0 clkn s_ia VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSTB1 s_n2 clkb s_ib VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSTB2 s_n2 clkn s_ib VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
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
* output inverter, Q = !s_n0 (pfet as two 0.535 fingers)
XMNQ Q s_n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPQ1 Q s_n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMPQ2 Q s_n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
.ends
