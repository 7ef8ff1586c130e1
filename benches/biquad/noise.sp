* biquad input-referred noise at f0 of the tuned code, which a bisection over the codes finds
* The differential input comes from one source through a balun, so .noise refers to it.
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
Vd d 0 dc 0 ac 1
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

* input-referred noise density at f0 of that code
let bit0 = $code - 2*floor($code/2)
let bit1 = floor($code/2) - 2*floor($code/4)
let bit2 = floor($code/4) - 2*floor($code/8)
let bit3 = floor($code/8)
alter vc0 dc = $&bit0
alter vc1 dc = $&bit1
alter vc2 dc = $&bit2
alter vc3 dc = $&bit3
op
noise v(outp,outn) vd lin 1 $f0hz $f0hz
let vin_nv = inoise_spectrum*1e9
print vin_nv
.endc
.end
