* bias_trim with its trim code stepped while it runs, each output loaded as in the biquad
* The four TRIM bits switch together, through 1 kohm, every 20 us:
* 0, 15, 0, 8, 7, 15, 3, 12, 4, 15, the first step at 1 us.
.param edge=1n
* Gear integration: the trapezoidal rule rings from row to row after a change at the 100 ns step.
.option method=gear
Vdd vdd 0 {vdd}
Vc0 c0 0 dc 0 pwl(0 0 1u 0 {1u+edge} 1 21u 1 {21u+edge} 0 41u 0 {41u+edge} 0 61u 0 {61u+edge} 1 81u 1 {81u+edge} 1 101u 1 {101u+edge} 1 121u 1 {121u+edge} 0 141u 0 {141u+edge} 0 161u 0 {161u+edge} 1)
Vc1 c1 0 dc 0 pwl(0 0 1u 0 {1u+edge} 1 21u 1 {21u+edge} 0 41u 0 {41u+edge} 0 61u 0 {61u+edge} 1 81u 1 {81u+edge} 1 101u 1 {101u+edge} 1 121u 1 {121u+edge} 0 141u 0 {141u+edge} 0 161u 0 {161u+edge} 1)
Vc2 c2 0 dc 0 pwl(0 0 1u 0 {1u+edge} 1 21u 1 {21u+edge} 0 41u 0 {41u+edge} 0 61u 0 {61u+edge} 1 81u 1 {81u+edge} 1 101u 1 {101u+edge} 0 121u 0 {121u+edge} 1 141u 1 {141u+edge} 1 161u 1 {161u+edge} 1)
Vc3 c3 0 dc 0 pwl(0 0 1u 0 {1u+edge} 1 21u 1 {21u+edge} 0 41u 0 {41u+edge} 1 61u 1 {61u+edge} 0 81u 0 {81u+edge} 1 101u 1 {101u+edge} 0 121u 0 {121u+edge} 1 141u 1 {141u+edge} 0 161u 0 {161u+edge} 1)
Bd0 d0 0 v = v(vdd)*v(c0)
Bd1 d1 0 v = v(vdd)*v(c1)
Bd2 d2 0 v = v(vdd)*v(c2)
Bd3 d3 0 v = v(vdd)*v(c3)
Rd0 d0 t0 1k
Rd1 d1 t1 1k
Rd2 d2 t2 1k
Rd3 d3 t3 1k
Xdut vdd 0 t0 t1 t2 t3 ibin ibq ib1 ibfb ibcma ibcmb bias_trim
* The operating points start near the running state, as in the other benches.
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
* each output's operating current at every code that the sequence reaches
foreach code 0 3 4 7 8 12 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  op
  let ibin = i(vsin)
  let ibq = i(vsq)
  let ib1 = i(vs1)
  let ibfb = i(vsfb)
  let ibcma = i(vsca)
  let ibcmb = i(vscb)
  if $code < 10
    echo "op_ibin_0$code = $&ibin"
    echo "op_ibq_0$code = $&ibq"
    echo "op_ib1_0$code = $&ib1"
    echo "op_ibfb_0$code = $&ibfb"
    echo "op_ibcma_0$code = $&ibcma"
    echo "op_ibcmb_0$code = $&ibcmb"
  else
    echo "op_ibin_$code = $&ibin"
    echo "op_ibq_$code = $&ibq"
    echo "op_ib1_$code = $&ib1"
    echo "op_ibfb_$code = $&ibfb"
    echo "op_ibcma_$code = $&ibcma"
    echo "op_ibcmb_$code = $&ibcmb"
  end
end
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0

set wr_singlescale
set wr_vecnames
tran 100n 181u
let code = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3)
let ibin = i(vsin)
let ibq = i(vsq)
let ib1 = i(vs1)
let ibfb = i(vsfb)
let ibcma = i(vsca)
let ibcmb = i(vscb)
wrdata code_change.txt code ibin ibq ib1 ibfb ibcma ibcmb
.endc
.end
