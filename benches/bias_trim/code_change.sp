* bias_trim with its trim code stepped while it runs, each output loaded as in the biquad
* The four TRIM bits switch together, through 1 kohm, every 20 us from 1 us on, through
* 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 15 0 14 1 13 2 12 3 11 4 10 5 9 6 8 7,
* so that every rise and every fall of 1 to 15 codes comes once.
.param edge=1n
* Gear integration: the trapezoidal rule rings from row to row after a change at the 100 ns step.
.option method=gear
Vdd vdd 0 {vdd}
Vc0 c0 0 dc 0 pwl(0 0 1u 0 {1u+edge} 1 21u 1 {21u+edge} 1 41u 1 {41u+edge} 0
+ 61u 0 {61u+edge} 0 81u 0 {81u+edge} 1 101u 1 {101u+edge} 1 121u 1 {121u+edge} 0
+ 141u 0 {141u+edge} 0 161u 0 {161u+edge} 1 181u 1 {181u+edge} 1 201u 1 {201u+edge} 0
+ 221u 0 {221u+edge} 0 241u 0 {241u+edge} 1 261u 1 {261u+edge} 1 281u 1 {281u+edge} 0
+ 301u 0 {301u+edge} 1 321u 1 {321u+edge} 0 341u 0 {341u+edge} 0 361u 0 {361u+edge} 1
+ 381u 1 {381u+edge} 1 401u 1 {401u+edge} 0 421u 0 {421u+edge} 0 441u 0 {441u+edge} 1
+ 461u 1 {461u+edge} 1 481u 1 {481u+edge} 0 501u 0 {501u+edge} 0 521u 0 {521u+edge} 1
+ 541u 1 {541u+edge} 1 561u 1 {561u+edge} 0 581u 0 {581u+edge} 0 601u 0 {601u+edge} 1)
Vc1 c1 0 dc 0 pwl(0 0 1u 0 {1u+edge} 1 21u 1 {21u+edge} 0 41u 0 {41u+edge} 1
+ 61u 1 {61u+edge} 1 81u 1 {81u+edge} 0 101u 0 {101u+edge} 1 121u 1 {121u+edge} 0
+ 141u 0 {141u+edge} 0 161u 0 {161u+edge} 1 181u 1 {181u+edge} 0 201u 0 {201u+edge} 1
+ 221u 1 {221u+edge} 1 241u 1 {241u+edge} 0 261u 0 {261u+edge} 1 281u 1 {281u+edge} 0
+ 301u 0 {301u+edge} 1 321u 1 {321u+edge} 0 341u 0 {341u+edge} 1 361u 1 {361u+edge} 0
+ 381u 0 {381u+edge} 0 401u 0 {401u+edge} 1 421u 1 {421u+edge} 0 441u 0 {441u+edge} 1
+ 461u 1 {461u+edge} 1 481u 1 {481u+edge} 0 501u 0 {501u+edge} 1 521u 1 {521u+edge} 0
+ 541u 0 {541u+edge} 0 561u 0 {561u+edge} 1 581u 1 {581u+edge} 0 601u 0 {601u+edge} 1)
Vc2 c2 0 dc 0 pwl(0 0 1u 0 {1u+edge} 1 21u 1 {21u+edge} 0 41u 0 {41u+edge} 1
+ 61u 1 {61u+edge} 0 81u 0 {81u+edge} 1 101u 1 {101u+edge} 0 121u 0 {121u+edge} 1
+ 141u 1 {141u+edge} 1 161u 1 {161u+edge} 0 181u 0 {181u+edge} 1 201u 1 {201u+edge} 0
+ 221u 0 {221u+edge} 1 241u 1 {241u+edge} 0 261u 0 {261u+edge} 1 281u 1 {281u+edge} 0
+ 301u 0 {301u+edge} 1 321u 1 {321u+edge} 0 341u 0 {341u+edge} 1 361u 1 {361u+edge} 0
+ 381u 0 {381u+edge} 1 401u 1 {401u+edge} 0 421u 0 {421u+edge} 1 441u 1 {441u+edge} 0
+ 461u 0 {461u+edge} 0 481u 0 {481u+edge} 1 501u 1 {501u+edge} 0 521u 0 {521u+edge} 1
+ 541u 1 {541u+edge} 0 561u 0 {561u+edge} 1 581u 1 {581u+edge} 0 601u 0 {601u+edge} 1)
Vc3 c3 0 dc 0 pwl(0 0 1u 0 {1u+edge} 1 21u 1 {21u+edge} 0 41u 0 {41u+edge} 1
+ 61u 1 {61u+edge} 0 81u 0 {81u+edge} 1 101u 1 {101u+edge} 0 121u 0 {121u+edge} 1
+ 141u 1 {141u+edge} 0 161u 0 {161u+edge} 1 181u 1 {181u+edge} 0 201u 0 {201u+edge} 1
+ 221u 1 {221u+edge} 0 241u 0 {241u+edge} 1 261u 1 {261u+edge} 0 281u 0 {281u+edge} 1
+ 301u 1 {301u+edge} 1 321u 1 {321u+edge} 0 341u 0 {341u+edge} 1 361u 1 {361u+edge} 0
+ 381u 0 {381u+edge} 1 401u 1 {401u+edge} 0 421u 0 {421u+edge} 1 441u 1 {441u+edge} 0
+ 461u 0 {461u+edge} 1 481u 1 {481u+edge} 0 501u 0 {501u+edge} 1 521u 1 {521u+edge} 0
+ 541u 0 {541u+edge} 1 561u 1 {561u+edge} 0 581u 0 {581u+edge} 1 601u 1 {601u+edge} 0)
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
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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

* the number of changes in the sequence, which the measurement must find
echo "changes = 31"

set wr_singlescale
set wr_vecnames
tran 100n 621u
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
