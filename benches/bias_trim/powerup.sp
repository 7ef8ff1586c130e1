* bias_trim power-up from 0 V with every node discharged, supply ramps of 1 us and 1 ms
* The trim inputs follow the supply at the tt tuned code, 0111.
.param ramp=1u
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Bt0 t0 0 v = v(vdd)
Bt1 t1 0 v = v(vdd)
Bt2 t2 0 v = v(vdd)
Vt3 t3 0 0
Xdut vdd 0 t0 t1 t2 t3 ibin ibq ib1 ibfb ibcma ibcmb bias_trim
* The core has a second, zero-current operating point, so the solver starts near the running one.
* The transients start from zero with uic and never see this.
.nodeset v(xdut.vbn)=0.6 v(xdut.vbp)=0.9

Vsin ibin lin 0
XLIN1 lin lin 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
XLIN2 lin lin 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
Vsq ibq lq 0
XLQ1 lq lq 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
Vs1 ib1 l1 0
XL11 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
XL12 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
XL13 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
XL14 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
XL15 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
Vsfb ibfb lfb 0
XLFB1 lfb lfb 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
XLFB2 lfb lfb 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
XLFB3 lfb lfb 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
XLFB4 lfb lfb 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
XLFB5 lfb lfb 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
Vsca ibcma lca 0
XLCA1 lca lca 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
Vscb ibcmb lcb 0
XLCB1 lcb lcb 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4

.control
op
let op_ibin = i(vsin)
let op_ibq = i(vsq)
let op_ib1 = i(vs1)
let op_ibfb = i(vsfb)
let op_ibcma = i(vsca)
let op_ibcmb = i(vscb)
print op_ibin op_ibq op_ib1 op_ibfb op_ibcma op_ibcmb

set wr_singlescale
set wr_vecnames
tran 10n 20u uic
let ibin = i(vsin)
let ibq = i(vsq)
let ib1 = i(vs1)
let ibfb = i(vsfb)
let ibcma = i(vsca)
let ibcmb = i(vscb)
let supply = v(vdd)
wrdata powerup_fast.txt ibin ibq ib1 ibfb ibcma ibcmb supply

alterparam ramp = 1m
reset
tran 1u 1.2m uic
let ibin = i(vsin)
let ibq = i(vsq)
let ib1 = i(vs1)
let ibfb = i(vsfb)
let ibcma = i(vsca)
let ibcmb = i(vscb)
let supply = v(vdd)
wrdata powerup_slow.txt ibin ibq ib1 ibfb ibcma ibcmb supply
.endc
.end
