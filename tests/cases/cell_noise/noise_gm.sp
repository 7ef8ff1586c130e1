* gm_ota input-referred noise at 10 MHz as an integrator, and its short-circuit Gm
* Two copies of the cell, each with its own bias: Xint drives the MIM plate as in the
* integrator bench, Xgm has its outputs held at the common mode as in the gm bench.
.param ibias=5u vcm=0.95
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vid id 0 dc 0 ac 1
Eip inp vcm id 0 0.5
Ein inn vcm id 0 -0.5

* integrator
Ibint vdd ibint {ibias}
Xint vdd 0 inp inn outp outn vcm ibint gm_ota
Xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* outputs held
Ibgm vdd ibgm {ibias}
Eop heldp vcm 0 0 0
Eon heldn vcm 0 0 0
Vop heldp shortp 0
Von heldn shortn 0
Xgm vdd 0 inp inn shortp shortn vcm ibgm gm_ota

.control
ac lin 1 1e5 1e5
let gm_us = real(i(von)-i(vop))*1e6
print gm_us

noise v(outp,outn) vid lin 1 10meg 10meg
let noise_nv = inoise_spectrum*1e9
print noise_nv
.endc
.end
