* gm_ota supply rejection as an integrator into a floating MIM capacitor, 1 MHz
.param ibias=5u vcm=0.95
Vsupply supply 0 {vdd}
Vripple vdd supply dc 0 ac 0
Ib vdd ib {ibias}
Vcm vcm 0 {vcm}
Vid id 0 dc 0 ac 1
Eip inp vcm id 0 0.5
Ein inn vcm id 0 -0.5
Xdut vdd 0 inp inn outp outn vcm ib gm_ota
Xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

.control
op
let vod_mv = (v(outp)-v(outn))*1000
let ocm_mv = (v(outp)+v(outn))/2*1000
print vod_mv ocm_mv

* differential signal gain
ac lin 1 1e6 1e6
let signal_gain_db = 20*log10(mag(v(outp)-v(outn)))
print signal_gain_db
set signal_gain_db = "$&signal_gain_db"

* differential output per volt on the supply
alter vid ac = 0
alter vripple ac = 1
ac lin 1 1e6 1e6
let supply_gain_db = 20*log10(mag(v(outp)-v(outn)))
let supply_cm_gain_db = 20*log10(mag(v(outp)+v(outn))/2)
let psrr_db = $signal_gain_db - supply_gain_db
print supply_gain_db supply_cm_gain_db psrr_db

* again with the input offset nulled, as the filter loop would hold it
* The open-loop integrator turns a few millivolts of offset into hundreds of
* millivolts at the outputs, which unbalances the halves on its own.
set low = -0.05
set high = 0.05
repeat 40
  let middle = ($low+$high)/2
  set middle = "$&middle"
  alter vid dc = $middle
  op
  let difference = v(outp)-v(outn)
  if difference > 0
    set high = $middle
  else
    set low = $middle
  end
end
let offset_mv = $middle*1000
let vod_nulled_mv = (v(outp)-v(outn))*1000
print offset_mv vod_nulled_mv
alter vid ac = 1
alter vripple ac = 0
ac lin 1 1e6 1e6
let signal_gain_db = 20*log10(mag(v(outp)-v(outn)))
set signal_gain_db = "$&signal_gain_db"
alter vid ac = 0
alter vripple ac = 1
ac lin 1 1e6 1e6
let supply_gain_nulled_db = 20*log10(mag(v(outp)-v(outn)))
let psrr_nulled_db = $signal_gain_db - supply_gain_nulled_db
print supply_gain_nulled_db psrr_nulled_db
.endc
.end
