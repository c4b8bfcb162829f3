{% import "characterisation/disturb.j2" as disturb %}
* disturb: memristor in a read from VC = {{ "%g" | format(level) }} V for {{ windows }} read windows, DECAY at VSS
{% for line in header %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.option gmin={{ gmin | number }} method=gear
* Tight tolerances, because with the defaults the operating point at the preset VC is off by up to
* 1e-5 of G, which shows as a step in the first nanoseconds and is all of the drift at ss_cold.
.option reltol={{ reltol | number }} abstol={{ abstol | number }} vntol={{ vntol | number }}

* CELL IN A READ
xdut plus minus 0 vnw 0 memristor
vnw vnw 0 {vdd}
vminus minus 0 {{ vref | number }}
vplus plus 0 {{ read | number }}
.ic v(xdut.vc)={{ level | number }}

{{ disturb.control_start() -}}
tran {{ step | number }} {{ stop | number }} 0 {{ step | number }}
wrdata disturb.txt i(vplus) v(xdut.vc)
.endc
.end
