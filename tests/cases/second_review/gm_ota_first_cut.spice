* The first cut of gm_ota, kept to show its common-mode loop oscillating; written from the template of commit b1b22b6.
* gm_ota: source-degenerated nfet_01v8 pair, pfet_01v8 loads, two-pair common-mode feedback
.subckt gm_ota VDD VSS INP INN OUTP OUTN VCM IB

* bias diode, tails and CMFB tails share one unit
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=2
XMTA SA IB VSS VSS sky130_fd_pr__nfet_01v8 w=7.8 l=2 nf=3
XMTB SB IB VSS VSS sky130_fd_pr__nfet_01v8 w=7.8 l=2 nf=3
XMTCA CA IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=2
XMTCB CB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=2

* input pair, common centroid
XM1A OUTN INP SA VSS sky130_fd_pr__nfet_01v8 w=3.11 l=0.5
XM2A OUTP INN SB VSS sky130_fd_pr__nfet_01v8 w=3.11 l=0.5
XM1B OUTN INP SA VSS sky130_fd_pr__nfet_01v8 w=3.11 l=0.5
XM2B OUTP INN SB VSS sky130_fd_pr__nfet_01v8 w=3.11 l=0.5

* degeneration
XRS SA SB VSS sky130_fd_pr__res_high_po_0p35 l=3.48

* loads
XMPA OUTN CMD VDD VDD sky130_fd_pr__pfet_01v8 w=15.57 l=2 nf=3
XMPB OUTP CMD VDD VDD sky130_fd_pr__pfet_01v8 w=15.57 l=2 nf=3
XMPD CMD CMD VDD VDD sky130_fd_pr__pfet_01v8 w=5.19 l=2

* common-mode feedback pairs
XMC1 VDD OUTP CA VSS sky130_fd_pr__nfet_01v8 w=0.86 l=0.5
XMC2 CMD VCM CA VSS sky130_fd_pr__nfet_01v8 w=0.86 l=0.5
XMC3 VDD OUTN CB VSS sky130_fd_pr__nfet_01v8 w=0.86 l=0.5
XMC4 CMD VCM CB VSS sky130_fd_pr__nfet_01v8 w=0.86 l=0.5
.ends gm_ota