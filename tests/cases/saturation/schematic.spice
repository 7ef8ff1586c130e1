* gm_ota schematic, the devices of extracted.spice
.subckt gm_ota VDD VSS INP INN OUTP OUTN VCM IB
XMTA SA IB VSS VSS sky130_fd_pr__nfet_01v8 w=7.8 l=2 nf=3
XMTCA CA IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=2
XMTCB CB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=2
XM2A OUTP INN SB VSS sky130_fd_pr__nfet_01v8 w=3.11 l=0.5
XM2B OUTP INN SB VSS sky130_fd_pr__nfet_01v8 w=3.11 l=0.5
XRS SA SB VSS sky130_fd_pr__res_high_po_0p35 l=2.73
XMPA OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.38 l=2 nf=2
.ends gm_ota
