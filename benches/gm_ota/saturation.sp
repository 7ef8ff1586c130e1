* gm_ota saturation margin of every transistor at half, nominal and double bias
* Outputs are held at the common mode, as in the transconductance bench.
* ibias comes from the cell's bias.spice.
.param vcm=0.95
.csparam ibias={ibias}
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
  let current = ibias*$scale
  alter ib dc = $&current
  op
  echo "saturation at bias scale $scale"
  show m : vds vdsat
end
.endc
.end
