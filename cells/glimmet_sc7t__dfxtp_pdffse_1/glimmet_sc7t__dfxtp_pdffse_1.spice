* glimmet_sc7t__dfxtp_pdffse_1 -- positive-edge D flip-flop, PDFF-SE (pre-discharge flip-flop, soft-error tolerant)
* Hand-written schematic (Glimmet), 40 transistors (two head fingers, two output pull-up fingers).
* Reconstruction of Fig. 9(e) of the PDFF-SE/SATG-SE paper (figure lost; rebuilt from its text): master stage =
*   the pre-discharge flip-flop of its ref. [16] (a cross-coupled inverter pair on the critical path, both outputs
*   pre-discharged to 0 while CLK=0, evaluated differentially at the rising edge); slave = Quatro cell written with
*   differential signals whose arrival times are balanced.
*   HIGH UNCERTAINTY: ref. [16]'s exact circuit is not available here. The master is built as the dual of the
*   sense-amplifier flip-flop front end (StrongARM with PMOS inputs): clocked PMOS head, PMOS input pair,
*   cross-coupled inverters, NMOS pre-discharge devices, and an always-on PMOS between the input-pair drains
*   (the dual of Nikolic's SAFF shorting device) so the evaluated state stays static if D changes while CLK=1.
* clock   : CLK -> clkn only (the cell needs no clkb; this deviates from the hd two-inverter clock on purpose).
* input   : d_b = inverter of D.
* master  : while CLK=0 (clkn=1): m_t1 = m_t2 = 0 (pre-discharge), head off. At the rising edge clkn falls:
*           head on, pre-discharge off; D=1 (d_b=0) charges m_t1 -> m_t1=1, m_t2=0; D=0 -> m_t1=0, m_t2=1.
* slave   : SR-style Quatro writer, idle while m_t1 = m_t2 = 0: s_n0 pulled down by m_t1, pulled up by m_t2b;
*           s_n1 pulled down by m_t2, pulled up by m_t1b (m_tXb = inverters of m_tX). Both nodes are written
*           every evaluation (pull-up after one inverter, pull-down direct). Quatro (Jahinuzzaman et al.):
*           A=s_n0: up gate s_n3, down gate s_n1; B=s_n1: up gate s_n2, down gate s_n0; C=s_n2: up s_n3, down s_n1;
*           D=s_n3: up s_n2, down s_n0; clocked NMOS XMSC0/XMSC1 (gate clkn) cut the pull-downs of A,B while CLK=1.
*           s_n0 = !Q, s_n1 = Q.
* output  : Q = inverter of s_n0.
* Layout-driven choices (7-track template, one gate-contact row; same function as before):
*   - the stacks already have their clocked device at the rail: PMOS head VPWR-[clkn]-m_top-[input]-m_x-[cross]-m_t,
*     Quatro pull-downs s_n0-[s_n1]-s_c0-[clkn]-VGND; the pre-discharge NMOS are single devices.
*   - one clock phase only (clkn): no clkb net, one net fewer to route.
*   - every device fits one finger (NMOS <= 0.535, PMOS <= 0.595): sense stage p 0.595 (head 2 x 0.595),
*     cross-coupled n 0.535, slave writer n 0.535 / p 0.595, output n 0.535 / p 2 x 0.535, clock inverter
*     n 0.42 / p 0.535, data inverter n 0.42 / p 0.595.
* Storage nodes: master m_t1/m_t2 (valid while CLK=1 only), slave Quatro s_n0..s_n3 (holds while CLK=0).
* Sensitive pairs: (s_n0, s_n2) and (s_n1, s_n3). Caveat: single 0->1 hit on s_n0/s_n1 (whichever is 0) fights
*   hvt PMOS; see quatroc2mos header. While CLK=1 the slave is actively driven from the master latch.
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
.subckt glimmet_sc7t__dfxtp_pdffse_1 CLK D VGND VNB VPB VPWR Q
* clock inverter
XMNC1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
* data inverter
XMND d_b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPD d_b D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
* ==== master: pre-discharge sense stage ====
XMPH1 m_top clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMPH2 m_top clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMPI1 m_x1 d_b m_top VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMPI2 m_x2 D m_top VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMPS m_x1 VGND m_x2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPX1 m_t1 m_t2 m_x1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMPX2 m_t2 m_t1 m_x2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMNX1 m_t1 m_t2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMNX2 m_t2 m_t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMNP1 m_t1 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNP2 m_t2 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* inverted master outputs (pull-up controls for the slave writer)
XMNB1 m_t1b m_t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB1 m_t1b m_t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNB2 m_t2b m_t2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB2 m_t2b m_t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* ==== slave writer ====
XMWN0 s_n0 m_t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMWP0 s_n0 m_t2b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XMWN1 s_n1 m_t2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMWP1 s_n1 m_t1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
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
