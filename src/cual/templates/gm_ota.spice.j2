* {{ header }}
* gm_ota: source-degenerated nfet_01v8 pair, pfet_01v8 loads, two-pair common-mode feedback
.subckt gm_ota VDD VSS INP INN OUTP OUTN VCM IB

* bias diode and the tails mirrored from it
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w) }} l={{ fmt(tail.l) }}
XMTA SA IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w * tail.nf) }} l={{ fmt(tail.l) }} nf={{ tail.nf }}
XMTB SB IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w * tail.nf) }} l={{ fmt(tail.l) }} nf={{ tail.nf }}
{%- if control.nf > 1 %}
XMTCA CA IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w * control.nf) }} l={{ fmt(tail.l) }} nf={{ control.nf }}
XMTCB CB IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w * control.nf) }} l={{ fmt(tail.l) }} nf={{ control.nf }}
{%- else %}
XMTCA CA IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w) }} l={{ fmt(tail.l) }}
XMTCB CB IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w) }} l={{ fmt(tail.l) }}
{%- endif %}
XMTF VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w={{ fmt(tail.w) }} l={{ fmt(tail.l) }}

* input pair, common centroid
{%- for finger in range(pair.fingers) %}
XM1{{ "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[finger] }} OUTN INP SA VSS sky130_fd_pr__nfet_01v8 w={{ fmt(pair.w) }} l={{ fmt(pair.l) }}
XM2{{ "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[finger] }} OUTP INN SB VSS sky130_fd_pr__nfet_01v8 w={{ fmt(pair.w) }} l={{ fmt(pair.l) }}
{%- endfor %}

* degeneration
XRS SA SB VSS sky130_fd_pr__res_high_po_0p35 l={{ fmt(degeneration.l) }}

* fixed loads
XMPF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(load.w) }} l={{ fmt(load.l) }}
XMPA OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(load.w * load.nf) }} l={{ fmt(load.l) }} nf={{ load.nf }}
XMPB OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(load.w * load.nf) }} l={{ fmt(load.l) }} nf={{ load.nf }}

* loads steered by the common-mode feedback
{%- if control.nf > 1 %}
XMPD CMD CMD VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(control.w * control.nf) }} l={{ fmt(control.l) }} nf={{ control.nf }}
XMPCA OUTN CMD VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(control.w * control.nf) }} l={{ fmt(control.l) }} nf={{ control.nf }}
XMPCB OUTP CMD VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(control.w * control.nf) }} l={{ fmt(control.l) }} nf={{ control.nf }}
{%- else %}
XMPD CMD CMD VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(control.w) }} l={{ fmt(control.l) }}
XMPCA OUTN CMD VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(control.w) }} l={{ fmt(control.l) }}
XMPCB OUTP CMD VDD VDD sky130_fd_pr__pfet_01v8 w={{ fmt(control.w) }} l={{ fmt(control.l) }}
{%- endif %}

* common-mode feedback pairs
XMC1 VDD OUTP CA VSS sky130_fd_pr__nfet_01v8 w={{ fmt(cmfb.w) }} l={{ fmt(cmfb.l) }}
XMC2 CMD VCM CA VSS sky130_fd_pr__nfet_01v8 w={{ fmt(cmfb.w) }} l={{ fmt(cmfb.l) }}
XMC3 VDD OUTN CB VSS sky130_fd_pr__nfet_01v8 w={{ fmt(cmfb.w) }} l={{ fmt(cmfb.l) }}
XMC4 CMD VCM CB VSS sky130_fd_pr__nfet_01v8 w={{ fmt(cmfb.w) }} l={{ fmt(cmfb.l) }}
.ends gm_ota
