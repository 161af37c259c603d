* glimmet_sc7t__dfxtp_quatrohazucha_1 -- positive-edge D flip-flop, Quatro-Hazucha (two cascaded SER-tolerant latches)
* Hand-written schematic (Glimmet), 51 transistors (one of them the second output pull-up finger).
* Reconstruction of Fig. 9(d) of the PDFF-SE/SATG-SE paper (figure lost; rebuilt from its text): the Hazucha
*   transmission-gate latch [6] with the DICE replaced by a Quatro cell (Jahinuzzaman et al.), two identical
*   latches cascaded. Quatro needs DIFFERENTIAL data on its written nodes A,B (n0,n1); in the master the
*   complement is made by an inverter chain (the paper's "inverter delay required to generate the differential
*   signal"), in the slave it is read from the master's two differential nodes through two input inverters.
* Quatro nodes n0=A n1=B n2=C n3=D: A: up gate D, down gate B; B: up gate C, down gate A; C: up gate D, down gate B;
*   D: up gate C, down gate A. Paper's two clocked NMOS (M7, M8) in series with the pull-downs of A and B.
* clock   : CLK -> clkn -> clkb as in sky130_fd_sc_hd__dfxtp_1.
* master  : transparent CLK=0: D -> m_ia (=!D) -> m_ib (=D); TGs m_ia -> m_n0 (=!D), m_ib -> m_n1 (=D). Cut NMOS gate clkb.
* slave   : transparent CLK=1: m_n0 -> s_ia (=D), m_n1 -> s_ib (=!D); TGs -> s_n0 (=Q), s_n1 (=!Q). Cut NMOS gate clkn.
* output  : Q = inverter of s_n1.
* Layout-driven choices (7-track template, one gate-contact row; same function as before):
*   - the Quatro clocked NMOS sit at VGND under the data NMOS (n0-[n1]-c0-[clk]-VGND), as the clocked devices
*     of the C2MOS cells; the transmission gates have no stack to order (their NMOS and PMOS gates are the two
*     clock phases: two single-sided gate columns sharing the TG's two contacts).
*   - every device fits one finger (NMOS <= 0.535, PMOS <= 0.595): input inverters and TGs n 0.535 / p 0.595,
*     Quatro 0.42, clock inverters n 0.42 / p 0.535, output n 0.535 / p 2 x 0.535.
* Storage nodes: master Quatro m_n0..m_n3, slave Quatro s_n0..s_n3.
* Sensitive pairs (joint upset flips that Quatro): (x_n0, x_n2) and (x_n1, x_n3), x = m or s.
*   Caveat: a single 0->1 hit on a written node (n0 or n1, whichever holds 0) turns on two NMOS that fight hvt PMOS;
*   its critical charge depends on the N/P ratio and is the weak spot with SKY130 hvt PMOS.
* SEU sizing (benches/seu.py): the Quatro's weak strike is 0->1 on a written node (A or B, whichever
*   holds 0): it turns on the NMOS of B and D (or A and C), and the cell flips once D falls, C rises and B follows.
*   The written nodes' pull-down stacks (data NMOS + clocked NMOS) bound how far the strike lifts the node, so
*   they are doubled: XMMN0/XMMN1/XMMC0/XMMC1 (master, clock clkb) and XMSN0/XMSN1/XMSC0/XMSC1 (slave, clkn)
*   are now two parallel identical 0.535 um devices each (one finger each; was one 0.42 um device each), the
*   "B"-suffixed twins. Everything else in the Quatro stays minimum (0.42). Measured on this schematic (pre-layout,
*   tr 5 ps / tf 50 ps pulse, quatroc2mos): weakest strike no flip at 26 fC tt (flip at 30), 16 fC ss (flip at 18);
*   needed 18.53 fC tt / 14.36 fC ss (3x C2MOS schematic Qcrit). Cost per Quatro cell: +4 NMOS, NMOS width +2.6 um
*   (4 x 0.42 -> 8 x 0.535); delay and power cost not measured yet (benches/meta.py before/after pending).
* SEU nodes: every node of every Quatro cell of this flip-flop is struck (both stored values, both polarities,
*   clock in the phase where that latch holds); the nodes of the .hints `separate` lines.
.subckt glimmet_sc7t__dfxtp_quatrohazucha_1 CLK D VGND VNB VPB VPWR Q
* clock inverters
XMNC1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMNC2 clkb clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC2 clkb clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* ==== master latch (transparent CLK=0) ====
XMMIA1 m_ia D VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMIA2 m_ia D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMMIB1 m_ib m_ia VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMIB2 m_ib m_ia VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMMTA1 m_n0 clkn m_ia VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMTA2 m_n0 clkb m_ia VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMMTB1 m_n1 clkn m_ib VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMTB2 m_n1 clkb m_ib VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMMP0 m_n0 m_n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMMN0 m_n0 m_n1 m_c0 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMN0B m_n0 m_n1 m_c0 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMC0 m_c0 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMC0B m_c0 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMP1 m_n1 m_n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMMN1 m_n1 m_n0 m_c1 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMN1B m_n1 m_n0 m_c1 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMC1 m_c1 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMC1B m_c1 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMMP2 m_n2 m_n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMMN2 m_n2 m_n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMMP3 m_n3 m_n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMMN3 m_n3 m_n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ==== slave latch (transparent CLK=1) ====
XMSIA1 s_ia m_n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSIA2 s_ia m_n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSIB1 s_ib m_n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSIB2 s_ib m_n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSTA1 s_n0 clkb s_ia VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSTA2 s_n0 clkn s_ia VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSTB1 s_n1 clkb s_ib VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSTB2 s_n1 clkn s_ib VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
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
XMNQ Q s_n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPQ1 Q s_n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMPQ2 Q s_n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
.ends
