* glimmet_sc7t__dfxtp_quatroc2mos_1 -- positive-edge D flip-flop, Quatro-C2MOS
* Hand-written schematic (Glimmet), 43 transistors (one of them the second output pull-up finger).
* Reconstruction of Fig. 9(a) of the PDFF-SE/SATG-SE paper (figure lost; rebuilt from its text):
*   "In the Quatro-C2MOS configuration, a cross-coupled inverter pair is used to stabilize the dynamic
*    nodes of T1 and T2 while improving the metastability." Quatro needs differential data on X1/X2.
* Blocks and origin:
*   clock   : CLK -> clkn -> clkb as in sky130_fd_sc_hd__dfxtp_1.
*   input   : d_b = inverter of D (differential data).
*   master  : two C2MOS clocked inverters D -> m_t1 (=!D), d_b -> m_t2 (=D), transparent CLK=0; the dynamic nodes
*             m_t1/m_t2 are stabilised by an UNCLOCKED cross-coupled inverter pair (paper's T1/T2 pair). The write is
*             differential, so the NMOS stack of one C2MOS always does the flipping against a weak hvt keeper PMOS.
*   slave   : two C2MOS clocked inverters m_t1 -> s_n0 (=D), m_t2 -> s_n1 (=!D), transparent CLK=1, writing the
*             Quatro cell below. Per the paper, two clocked NMOS (XMSC0, XMSC1 = paper's M7, M8, gate clkn) sit in
*             series with the pull-downs of the written nodes to cut the NMOS that holds a 0 while writing.
*   output  : Q = inverter of s_n1.
* Layout-driven choices (7-track template, one gate-contact row; same function as before):
*   - in every C2MOS stage the clocked transistor sits next to the rail and the data transistor next to the
*     output (n VGND-[clkn|clkb]-x-[data]-out, p VPWR-[clkb|clkn]-y-[data]-out): the data NMOS and PMOS share
*     one gate column and the output contact.
*   - the Quatro clocked NMOS sit at VGND under the data NMOS (s_n0-[s_n1]-s_c0-[clkn]-VGND).
*   - every device fits one finger (NMOS <= 0.535, PMOS <= 0.595): master C2MOS n 0.42 / p 0.535, slave
*     writers n 0.535 / p 0.595, output n 0.535 / p 2 x 0.535, data inverter n 0.42 / p 0.535.
* Storage nodes: master m_t1 (=!D), m_t2 (=D); slave Quatro s_n0 = s_n2 = Q, s_n1 = s_n3 = !Q.
* Sensitive pairs (joint upset flips the Quatro): (s_n0, s_n2) and (s_n1, s_n3); 1->0 hits on any single node
*   recover. Caveat: a single 0->1 hit on a written node (s_n0 or s_n1, whichever holds 0) turns on two NMOS that
*   fight hvt PMOS pull-ups; its critical charge depends on the N/P ratio and, with SKY130 hvt PMOS, is the cell's
*   weak spot (adjacent pair (s_n0,s_n1) also; see SEU sizing below). Master is not hardened: m_t1/m_t2 get their
*   own Qcrit in reports/seu.md, they are not Quatro nodes.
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
.subckt glimmet_sc7t__dfxtp_quatroc2mos_1 CLK D VGND VNB VPB VPWR Q
* clock inverters: CLK -> clkn -> clkb
XMNC1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMNC2 clkb clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC2 clkb clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* data inverter
XMND d_b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPD d_b D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* master C2MOS D -> m_t1, on while CLK=0 (clocked devices at the rails)
XMN1 m_x1 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 m_t1 D m_x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 m_y1 clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMP2 m_t1 D m_y1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* master C2MOS d_b -> m_t2
XMN3 m_x2 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 m_t2 d_b m_x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 m_y2 clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMP4 m_t2 d_b m_y2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* master cross-coupled inverter pair (minimum size, unclocked)
XMN5 m_t1 m_t2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 m_t1 m_t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN6 m_t2 m_t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 m_t2 m_t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave C2MOS writers m_t1 -> s_n0, m_t2 -> s_n1, on while CLK=1
XMSA1 s_ax1 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSA2 s_n0 m_t1 s_ax1 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSA3 s_ay1 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSA4 s_n0 m_t1 s_ay1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSB1 s_bx1 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSB2 s_n1 m_t2 s_bx1 VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMSB3 s_by1 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMSB4 s_n1 m_t2 s_by1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
* ---- slave Quatro (Jahinuzzaman, Rennie, Sachdev, IEEE TNS 2009), nodes s_n0=A s_n1=B s_n2=C s_n3=D ----
*   A: pull-up gate D, pull-down gate B      B: pull-up gate C, pull-down gate A
*   C: pull-up gate D, pull-down gate B      D: pull-up gate C, pull-down gate A
*   (all four NMOS are gated by the written nodes A,B: matches the paper's remark that during a 1-0 on X1
*    and 0-1 on X2 "all the NMOS transistors are turned off")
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
* output inverter, Q = !s_n1 (pfet as two 0.535 fingers)
XMNQ Q s_n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMPQ1 Q s_n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMPQ2 Q s_n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
.ends
