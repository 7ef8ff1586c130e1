* {{ header }}
* biquad: two-integrator gm-C bandpass loop of gm_core units, one load and common-mode loop per node,
* floating MIM integrating capacitors, the bias_trim cell and a common-mode reference from the supply

* gm_ota without its loads: bias diode, tails, pair and degeneration
.subckt gm_core VSS INP INN OUTP OUTN IB
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w) }} l={{ fmt(tail.l) }}
XMTA SA IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w * tail.nf) }} l={{ fmt(tail.l) }} nf={{ tail.nf }}
XMTB SB IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w * tail.nf) }} l={{ fmt(tail.l) }} nf={{ tail.nf }}
{%- for finger in range(pair.fingers) %}
XM1{{ "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[finger] }} OUTN INP SA VSS sky130_fd_pr__nfet_01v8 w={{ fmt(pair.w) }} l={{ fmt(pair.l) }}
XM2{{ "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[finger] }} OUTP INN SB VSS sky130_fd_pr__nfet_01v8 w={{ fmt(pair.w) }} l={{ fmt(pair.l) }}
{%- endfor %}
XRS SA SB VSS sky130_fd_pr__res_high_po_0p35 l={{ fmt(degeneration.l) }}
.ends gm_core
{% for node in nodes %}
* node {{ node.name }}: the loads and common-mode loop of {{ node.units }} units, each as in gm_ota
.subckt {{ node.cell }} VDD VSS OUTP OUTN VCM IB
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w) }} l={{ fmt(tail.l) }}
XMTCA CA IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w * node.cmfb_tail) }} l={{ fmt(tail.l) }} nf={{ node.cmfb_tail }}
XMTCB CB IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w * node.cmfb_tail) }} l={{ fmt(tail.l) }} nf={{ node.cmfb_tail }}
XMTF VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w * node.units) }} l={{ fmt(tail.l) }} nf={{ node.units }}
XMPF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(load.w * node.units) }} l={{ fmt(load.l) }} nf={{ node.units }}
XMPA OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(load.w * node.fixed) }} l={{ fmt(load.l) }} nf={{ node.fixed }}
XMPB OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(load.w * node.fixed) }} l={{ fmt(load.l) }} nf={{ node.fixed }}
XMPD CMD CMD VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(control.w * node.steered) }} l={{ fmt(control.l) }} nf={{ node.steered }}
XMPCA OUTN CMD VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(control.w * node.steered) }} l={{ fmt(control.l) }} nf={{ node.steered }}
XMPCB OUTP CMD VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(control.w * node.steered) }} l={{ fmt(control.l) }} nf={{ node.steered }}
XMC1 VDD OUTP CA VSS sky130_fd_pr__nfet_01v8 w={{ fmt(cmfb.w * node.units) }} l={{ fmt(cmfb.l) }} nf={{ node.units }}
XMC2 CMD VCM CA VSS sky130_fd_pr__nfet_01v8 w={{ fmt(cmfb.w * node.units) }} l={{ fmt(cmfb.l) }} nf={{ node.units }}
XMC3 VDD OUTN CB VSS sky130_fd_pr__nfet_01v8 w={{ fmt(cmfb.w * node.units) }} l={{ fmt(cmfb.l) }} nf={{ node.units }}
XMC4 CMD VCM CB VSS sky130_fd_pr__nfet_01v8 w={{ fmt(cmfb.w * node.units) }} l={{ fmt(cmfb.l) }} nf={{ node.units }}
.ends {{ node.cell }}
{% endfor %}
* the floating integrating capacitors of nodes A (OUTP, OUTN) and B (BP, BN), MIM units in antiparallel
.subckt mim_array OUTP OUTN BP BN
{%- for node in nodes %}
{%- for index in range(capacitor_units) %}
XC{{ node.name }}{{ index + 1 }} {{ node.plates[index % 2] }} sky130_fd_pr__cap_mim_m3_1 w={{ fmt(node.side) }} l={{ fmt(node.side) }}
{%- endfor %}
{%- endfor %}
.ends mim_array

* common-mode reference, a divider of equal units from the supply, and the shorted dummies at its ends
.subckt divider VDD VSS VCM
{%- for index in range(divider.upper + divider.lower) %}
XRV{{ index + 1 }} {{ divider.nodes[index] }} {{ divider.nodes[index + 1] }} VSS sky130_fd_pr__res_xhigh_po_0p35 l={{ fmt(divider.l) }}
{%- endfor %}
XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l={{ fmt(divider.l) }}
XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l={{ fmt(divider.l) }}
.ends divider

.subckt biquad VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3

* bias and trim
XBIAS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 {{ bias_ports }} bias_trim
{% for group in groups %}
* {{ group.about }}
{%- for index in range(group.units) %}
X{{ group.prefix }}{{ index + 1 }} VSS {{ group.inputs }} {{ group.outputs }} {{ group.bias }} gm_core
{%- endfor %}
{% endfor %}
* loads and common-mode loops
{%- for node in nodes %}
XN{{ node.name }} VDD VSS {{ node.outputs }} VCM {{ node.bias }} {{ node.cell }}
{%- endfor %}

* floating integrating capacitors and the common-mode reference
XC OUTP OUTN BP BN mim_array
XDIV VDD VSS VCM divider
.ends biquad
