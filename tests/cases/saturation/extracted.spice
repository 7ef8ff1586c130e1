* gm_ota, extracted by Magic, the devices of the tails, one input half, one load and a dummy
.subckt gm_ota VDD VSS INP INN OUTP OUTN VCM IB
X1 OUTP INN sb VSS sky130_fd_pr__nfet_01v8 ad=0.9019 pd=6.8 as=0.9019 ps=6.8 w=3.11 l=0.5
X3 VSS IB sa VSS sky130_fd_pr__nfet_01v8 ad=0.377 pd=2.89 as=0.377 ps=2.89 w=2.6 l=2
X7 cb IB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=2
X11 VDD vbp OUTN VDD sky130_fd_pr__pfet_01v8 ad=1.5051 pd=10.96 as=0.75255 ps=5.48 w=5.19 l=2
X13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.9019 pd=6.8 as=9.6396 ps=73.44 w=3.11 l=0.5
X20 sa sb VSS sky130_fd_pr__res_high_po_0p35 l=2.73
X24 OUTN vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.75255 pd=5.48 as=1.5051 ps=10.96 w=5.19 l=2
X25 OUTP INN sb VSS sky130_fd_pr__nfet_01v8 ad=0.9019 pd=6.8 as=0.9019 ps=6.8 w=3.11 l=0.5
X27 ca IB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=2
Cw65 ca cb 4.46988e-15
Cw77 sa sb 4.61238e-15
.ends gm_ota
