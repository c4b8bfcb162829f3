{% import "benches/common.j2" as bench %}
* conductance: {{ title }}
{% for line in header %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.option gmin={{ gmin | number }} method=gear

* CELL IN HOLD
* ngspice flattens subcircuits by name, so a top-level source can hold the cell's internal node.
xcell plus minus 0 vnw 0 memristor
vnw vnw 0 {vdd}
vminus minus 0 {{ vref | number }}
vplus plus 0 {{ plus | number }}
vstate xcell.vc 0 {{ start | number }}

{{ bench.control_start() -}}
dc vstate {{ start | number }} {{ stop | number }} {{ step | number }}
wrdata cell.txt i(vplus) i(vminus) v(xcell.x)
{% for name in printed %}
print {{ name }}
{% endfor %}
.endc
.end
