* gm_ota integrator bench as of commit 61196aa, kept for the landed cell's tests at 5 uA
* gm_ota as an integrator into a floating MIM capacitor: unity-gain frequency, common mode, noise, current
.param ibias=5u vcm=0.95
Vdd vdd 0 {vdd}
Ib vdd ib {ibias}
Vcm vcm 0 {vcm}
Vid id 0 dc 0 ac 1
Eip inp vcm id 0 0.5
Ein inn vcm id 0 -0.5
Xdut vdd 0 inp inn outp outn vcm ib gm_ota
Xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

.control
op
let idd_ua = -i(vdd)*1e6
print idd_ua
let ocm_mv = (v(outp)+v(outn))/2*1000
let ocm_err_mv = ocm_mv - 950
print ocm_mv ocm_err_mv

ac dec 50 1e5 1e9
let gain = mag(v(outp)-v(outn))
meas ac ugf_hz when gain=1 fall=1
let ugf_mhz = ugf_hz/1e6
print ugf_mhz

noise v(outp,outn) vid lin 1 10meg 10meg
let noise_nv = inoise_spectrum*1e9
print noise_nv
.endc
.end
