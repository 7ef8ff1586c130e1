* biquad THD: 100 mVppd differential at f0 of the tuned code, which a bisection over the codes finds
* The differential input comes from one source through a balun.
.param vcm=0.95
Vdd vdd 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Bt0 t0 0 v = v(vdd)*v(c0)
Bt1 t1 0 v = v(vdd)*v(c1)
Bt2 t2 0 v = v(vdd)*v(c2)
Bt3 t3 0 v = v(vdd)*v(c3)
Vcm cm 0 {vcm}
Vd d 0 dc 0 ac 1 sin(0 0.05 10e6)
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
Xdut vdd 0 inp inn outp outn t0 t1 t2 t3 biquad
Cp outp 0 0.2p
Cn outn 0 0.2p
* The bias core has a second, zero-current operating point, so the solver starts near the running one.
.nodeset v(xdut.xbias.vbn)=0.6 v(xdut.xbias.vbp)=0.9

.control
* Bisection for the code whose f0 lies nearest the target. The state is kept in variables,
* because each analysis starts a new plot.
set target = 1e7
set lo = 0
set hi = 15
set code = 0
set step = 0
set done = 0
while $done = 0
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  op
  ac dec 200 2e6 50e6
  let him = imag(v(outp) - v(outn))
  meas ac fnow when him=0 cross=1
  set fnow = "$&fnow"
  if $step = 0
    set flo = $fnow
    set code = 15
  else
    if $step = 1
      set fhi = $fnow
    else
      if $fnow < $target
        set lo = $code
        set flo = $fnow
      else
        set hi = $code
        set fhi = $fnow
      end
    end
    let gap = $hi - $lo
    if $flo >= $target
      set done = 1
    end
    if $fhi < $target
      set done = 1
    end
    if gap <= 1
      set done = 1
    end
    if $done = 0
      let middle = floor(($lo + $hi)/2)
      set code = "$&middle"
    end
  end
  let next = $step + 1
  set step = "$&next"
end

* the nearer of the two codes about the target
let below = abs($flo/$target - 1)
let above = abs($fhi/$target - 1)
if $fhi < $target
  set code = $hi
  set f0hz = $fhi
else
  if $flo >= $target
    set code = $lo
    set f0hz = $flo
  else
    if below <= above
      set code = $lo
      set f0hz = $flo
    else
      set code = $hi
      set f0hz = $fhi
    end
  end
end
echo "code = $code"
echo "f0_hz = $f0hz"


* the sine at f0 of that code, 30 periods, the last ten of which cual.thd reads, with the
* saturation margin of one unit of each signal-path group over them
let bit0 = $code - 2*floor($code/2)
let bit1 = floor($code/2) - 2*floor($code/4)
let bit2 = floor($code/4) - 2*floor($code/8)
let bit3 = floor($code/8)
alter vc0 dc = $&bit0
alter vc1 dc = $&bit1
alter vc2 dc = $&bit2
alter vc3 dc = $&bit3
alter @vd[sin] = [ 0 0.05 $f0hz ]
let period = 1/$f0hz
let tstep = period/100
let tstop = 30*period
let tfrom = 20*period
set tfrom = "$&tfrom"
set tstep = "$&tstep"
set tstop = "$&tstop"
save @m.xdut.xin1.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin1.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xin1.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin1.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xin1.xmta.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin1.xmta.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xin1.xmtb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin1.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xq1.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xq1.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xq1.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xq1.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xq1.xmta.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xq1.xmta.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xq1.xmtb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xq1.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xg1_1.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xg1_1.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xg1_1.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xg1_1.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xg1_1.xmta.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xg1_1.xmta.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xg1_1.xmtb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xg1_1.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfb1.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfb1.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfb1.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfb1.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfb1.xmta.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfb1.xmta.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfb1.xmtb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfb1.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xna.xmpa.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xna.xmpa.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xna.xmpb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xna.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xna.xmpca.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xna.xmpca.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xna.xmpcb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xna.xmpcb.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xnb.xmpa.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xnb.xmpa.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xnb.xmpb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xnb.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xnb.xmpca.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xnb.xmpca.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xnb.xmpcb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xnb.xmpcb.msky130_fd_pr__pfet_01v8[vdsat]
save v(outp) v(outn)
tran $tstep $tstop 0 $tstep
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt vout
echo "f_signal = $f0hz"

* least vds - vdsat over the last ten periods, units of a group being alike in the schematic
set headroom = 10
set weakest = none
let margin = abs(@m.xdut.xin1.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin1.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xin1.xm1a
end
let margin = abs(@m.xdut.xin1.xm2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin1.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xin1.xm2a
end
let margin = abs(@m.xdut.xin1.xmta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin1.xmta.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xin1.xmta
end
let margin = abs(@m.xdut.xin1.xmtb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin1.xmtb.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xin1.xmtb
end
let margin = abs(@m.xdut.xq1.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq1.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xq1.xm1a
end
let margin = abs(@m.xdut.xq1.xm2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq1.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xq1.xm2a
end
let margin = abs(@m.xdut.xq1.xmta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq1.xmta.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xq1.xmta
end
let margin = abs(@m.xdut.xq1.xmtb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq1.xmtb.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xq1.xmtb
end
let margin = abs(@m.xdut.xg1_1.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1_1.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xg1_1.xm1a
end
let margin = abs(@m.xdut.xg1_1.xm2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1_1.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xg1_1.xm2a
end
let margin = abs(@m.xdut.xg1_1.xmta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1_1.xmta.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xg1_1.xmta
end
let margin = abs(@m.xdut.xg1_1.xmtb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xg1_1.xmtb.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xg1_1.xmtb
end
let margin = abs(@m.xdut.xfb1.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfb1.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xfb1.xm1a
end
let margin = abs(@m.xdut.xfb1.xm2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfb1.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xfb1.xm2a
end
let margin = abs(@m.xdut.xfb1.xmta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfb1.xmta.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xfb1.xmta
end
let margin = abs(@m.xdut.xfb1.xmtb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfb1.xmtb.msky130_fd_pr__nfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xfb1.xmtb
end
let margin = abs(@m.xdut.xna.xmpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xna.xmpa.msky130_fd_pr__pfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xna.xmpa
end
let margin = abs(@m.xdut.xna.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xna.xmpb.msky130_fd_pr__pfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xna.xmpb
end
let margin = abs(@m.xdut.xna.xmpca.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xna.xmpca.msky130_fd_pr__pfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xna.xmpca
end
let margin = abs(@m.xdut.xna.xmpcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xna.xmpcb.msky130_fd_pr__pfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xna.xmpcb
end
let margin = abs(@m.xdut.xnb.xmpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xnb.xmpa.msky130_fd_pr__pfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xnb.xmpa
end
let margin = abs(@m.xdut.xnb.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xnb.xmpb.msky130_fd_pr__pfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xnb.xmpb
end
let margin = abs(@m.xdut.xnb.xmpca.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xnb.xmpca.msky130_fd_pr__pfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xnb.xmpca
end
let margin = abs(@m.xdut.xnb.xmpcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xnb.xmpcb.msky130_fd_pr__pfet_01v8[vdsat])
meas tran least min margin from=$tfrom to=$tstop
if least < $headroom
  set headroom = "$&least"
  set weakest = xnb.xmpcb
end
let headroom_mv = $headroom*1e3
print headroom_mv
echo "weakest device: $weakest"
.endc
.end
