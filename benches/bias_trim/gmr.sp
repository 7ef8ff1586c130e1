* bias_trim: the pairs' degeneration factor D = 1 + gm Rs / 2 at the tt tuned code, 0111
* IBQ feeds a gm_ota bias diode, and a tail finger and a pair finger copy it as in the cell,
* the pair finger with its gate at the common mode and its drain at the output common mode.
.param vcm=0.95
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Xdut vdd 0 t0 t1 t2 t3 ibin ibq ib1 ibfb ibcma ibcmb bias_trim
* The core has a second, zero-current operating point, so the solver starts near the running one.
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

XTAIL tail lq 0 0 sky130_fd_pr__nfet_01v8 w=1.71 l=4
XPAIR out cm tail 0 sky130_fd_pr__nfet_01v8 w=2.35 l=0.5
Vout out 0 {vcm}
Vcm cm 0 {vcm}
* the pair's degeneration resistor, with 1 V across it
XRS rs 0 0 sky130_fd_pr__res_high_po_0p35 l=3.71
Vrs rs 0 1

.control
op
let gm = @m.xpair.msky130_fd_pr__nfet_01v8[gm]
let rs = -1/i(vrs)
let d_fixed = 1 + 6*gm*rs/2
let i_tuned_ua = i(vsq)*1e6
print d_fixed i_tuned_ua
.endc
.end
