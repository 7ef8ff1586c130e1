* biquad trim: f0 and Q at each of the 16 codes, and the supply current at the code nearest 10 MHz
* The code steps through alter on the TRIM sources, so the kit's models are read once.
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
Vip inp 0 dc {vcm} ac 0.5
Vin inn 0 dc {vcm} ac -0.5
Xdut vdd 0 inp inn outp outn t0 t1 t2 t3 biquad
* the next stage's input on each output
Cp outp 0 0.2p
Cn outn 0 0.2p
* The bias core has a second, zero-current operating point, so the solver starts near the running one.
.nodeset v(xdut.xbias.vbn)=0.6 v(xdut.xbias.vbp)=0.9

.control
* Each ac starts from its own operating point. The nearest code to the target is kept for the
* supply current, which an op at that code gives at the end.
set target = 1e7
set best = 1e9
set nearest = 0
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
  set code = "$&code"
  ac dec 100 3e6 30e6
  let h = v(outp) - v(outn)
  let him = imag(h)
  let hmag = abs(h)
  meas ac f0 when him=0 cross=1
  meas ac peak max hmag
  let edge = peak/sqrt(2)
  meas ac flow when hmag=edge rise=1
  meas ac fhigh when hmag=edge fall=1
  let q = f0/(fhigh - flow)
  let error = abs(f0/$target - 1)
  if error < $best
    set best = "$&error"
    set nearest = $code
  end
  if $code < 10
    echo "f0_0$code = $&f0"
    echo "q_0$code = $&q"
  else
    echo "f0_$code = $&f0"
    echo "q_$code = $&q"
  end
  let code = $code + 1
end

* supply current at the nearest code
let code = $nearest
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8)
alter vc0 dc = $&bit0
alter vc1 dc = $&bit1
alter vc2 dc = $&bit2
alter vc3 dc = $&bit3
op
let idd_tuned = -i(vdd)*1e6
echo "idd_code = $nearest"
print idd_tuned
.endc
.end
