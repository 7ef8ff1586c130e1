* gm_ota integrator unity-gain frequency under three bias schemes, run once per temperature
* The references below were taken at tt 27 C (R 4425.7 ohm, bias diode gm 53.93 uS at 5 uA).
.param ibias=5u vcm=0.95
.param vsense=22.1286m
.csparam gm_r=0.238674
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vid id 0 dc 0 ac 1
Eip inp vcm id 0 0.5
Ein inn vcm id 0 -0.5

* fixed bias
Ifixed vdd ibfixed {ibias}
Xfixed vdd 0 inp inn outpfixed outnfixed vcm ibfixed gm_ota
Xcfixed outpfixed outnfixed sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* bias as a fixed voltage over one res_high_po, ideally mirrored
Vsense sense 0 dc {vsense}
Xsense sense 0 0 sky130_fd_pr__res_high_po_0p35 l=3.48
Ftrack vdd ibtrack vsense -1
Xtrack vdd 0 inp inn outptrack outntrack vcm ibtrack gm_ota
Xctrack outptrack outntrack sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* bias that holds gm of the bias diode times R, as a beta multiplier does
Iconstant vdd ibconstant {ibias}
Xconstant vdd 0 inp inn outpconstant outnconstant vcm ibconstant gm_ota
Xcconstant outpconstant outnconstant sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

.control
op
let r_ohm = -v(sense)/i(vsense)
set r_ohm = "$&r_ohm"
let ibias_track_ua = -i(vsense)*1e6
print r_ohm ibias_track_ua

* constant-gm search
set low = 1u
set high = 20u
repeat 40
  let middle = ($low+$high)/2
  set middle = "$&middle"
  alter iconstant dc = $middle
  op
  let product = @m.xconstant.xmb.msky130_fd_pr__nfet_01v8[gm]*$r_ohm
  if product > gm_r
    set high = $middle
  else
    set low = $middle
  end
end
let ibias_constant_gm_ua = $middle*1e6
print ibias_constant_gm_ua

ac dec 100 1e6 1e8
let gain = mag(v(outpfixed)-v(outnfixed))
meas ac ugf_hz when gain=1 fall=1
let ugf_fixed_mhz = ugf_hz/1e6
let gain = mag(v(outptrack)-v(outntrack))
meas ac ugf_hz when gain=1 fall=1
let ugf_track_mhz = ugf_hz/1e6
let gain = mag(v(outpconstant)-v(outnconstant))
meas ac ugf_hz when gain=1 fall=1
let ugf_constant_gm_mhz = ugf_hz/1e6
print ugf_fixed_mhz ugf_track_mhz ugf_constant_gm_mhz
.endc
.end
