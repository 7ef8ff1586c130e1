* behavioural gm-C bandpass biquad, ideal transconductors, for ac and noise
* The test puts the .param lines and .temp after this title line.

* balanced input, v(inp,inn) = v(in)
Vin in 0 dc 0 ac 1
Einp inp 0 in 0 0.5
Einn inn 0 in 0 -0.5

* Gm_in: input into A
Gin_p 0 ap inp inn {gm_in/2}
Gin_n an 0 inp inn {gm_in/2}

* Gm_q: A into A, damping
Gq_p ap 0 ap an {gm_q/2}
Gq_n 0 an ap an {gm_q/2}

* Gm_1: A into B
G1_p 0 bp ap an {gm_1/2}
G1_n bn 0 ap an {gm_1/2}

* Gm_fb: B into A, inverted
Gfb_p ap 0 bp bn {gm_fb/2}
Gfb_n 0 an bp bn {gm_fb/2}

* node capacitors
Ca ap an {c_a_float}
Ca_p ap 0 {c_a_ground}
Ca_n an 0 {c_a_ground}
Cb bp bn {c_b_float}

* node conductances, g = 2/R across the lines
Ra ap an {r_a}
Rb bp bn {r_b}

* Common-mode hold: each line takes gcm times the node's common mode, so the
* differential current is zero and the nodes get a dc path.
.param gcm=1m
Gcma_pp ap 0 ap 0 {gcm/2}
Gcma_pn ap 0 an 0 {gcm/2}
Gcma_np an 0 ap 0 {gcm/2}
Gcma_nn an 0 an 0 {gcm/2}
Gcmb_pp bp 0 bp 0 {gcm/2}
Gcmb_pn bp 0 bn 0 {gcm/2}
Gcmb_np bn 0 bp 0 {gcm/2}
Gcmb_nn bn 0 bn 0 {gcm/2}

* Output noise of each cell: a resistor alone on its own node, sensed by a
* noiseless VCCS across the cell's output lines.  i_P - i_N = 2 gs v(x), so
* the differential density is 16 kT r gs^2 = 4kT kappa Gm with
* gs = sqrt(kappa Gm / (4 r)); the resistor adds no conductance to A or B.
.param r_noise=1k
Rn_in xin 0 {r_noise}
Gn_in an ap xin 0 {sqrt(kappa_in*gm_in/(4*r_noise))}
Rn_q xq 0 {r_noise}
Gn_q an ap xq 0 {sqrt(kappa_q*gm_q/(4*r_noise))}
Rn_1 x1 0 {r_noise}
Gn_1 bn bp x1 0 {sqrt(kappa_1*gm_1/(4*r_noise))}
Rn_fb xfb 0 {r_noise}
Gn_fb an ap xfb 0 {sqrt(kappa_fb*gm_fb/(4*r_noise))}

.csparam f_noise={f_noise}

.control
ac dec 2000 1meg 100meg
let gain = v(ap,an)
wrdata ac.txt gain
noise v(ap,an) vin lin 1 $&f_noise $&f_noise
setplot noise1
let noise_in = inoise_spectrum
echo "noise_in = $&noise_in"
.endc
.end
