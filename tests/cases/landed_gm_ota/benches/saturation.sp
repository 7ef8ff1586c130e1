* gm_ota saturation bench as of commit 61196aa, kept for the landed cell's tests at 5 uA
* gm_ota saturation margin of every transistor at half, nominal and double bias
* Outputs are held at the common mode, as in the transconductance bench.
.param ibias=5u vcm=0.95
Vdd vdd 0 {vdd}
Ib vdd ib {ibias}
Vcm vcm 0 {vcm}
Vop outp vcm 0
Von outn vcm 0
Xdut vdd 0 vcm vcm outp outn vcm ib gm_ota

.control
* Extraction renumbers the devices, so every MOSFET is listed and cual.saturation
* matches the table to the netlist. It finds each table by the echo line above it.
foreach scale 0.5 1 2
  let current = 5u*$scale
  alter ib dc = $&current
  op
  echo "saturation at bias scale $scale"
  show m : vds vdsat
end
.endc
.end
