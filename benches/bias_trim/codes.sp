* bias_trim output currents at every trim code
* Each output feeds one gm_ota bias diode per unit through a sense source.
Vdd vdd 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Bt0 t0 0 v = v(vdd)*v(c0)
Bt1 t1 0 v = v(vdd)*v(c1)
Bt2 t2 0 v = v(vdd)*v(c2)
Bt3 t3 0 v = v(vdd)*v(c3)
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

.control
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  op
  let current = i(vsq)
  if code < 10
    echo "code_0$&code = $&current"
  else
    echo "code_$&code = $&current"
  end
  if code = 7
    let out_ibin = i(vsin)
    let out_ibq = i(vsq)
    let out_ib1 = i(vs1)
    let out_ibfb = i(vsfb)
    let out_ibcma = i(vsca)
    let out_ibcmb = i(vscb)
    let idd_ua = -i(vdd)*1e6
    print out_ibin out_ibq out_ib1 out_ibfb out_ibcma out_ibcmb idd_ua
  end
  let code = code + 1
end
.endc
.end
