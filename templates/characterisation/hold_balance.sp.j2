{% import "benches/common.j2" as bench %}
* hold: hold current out of VC at {{ "%g" | format(vc) }} V
{{ bench.preamble(preamble, gmin) }}
vnw vnw 0 {vdd}
{% for cell in cells %}
.include {{ cell.netlist }}
{% endfor %}

* CELLS IN HOLD
* ngspice flattens subcircuits by name, so a top-level source can hold each cell's inner node.
vref ref 0 {{ vref }}
{% for cell in cells %}
x{{ cell.tag }} ref ref 0 vnw 0 {{ cell.subcircuit }}
{{ cell.source }} x{{ cell.tag }}.vc 0 {{ vc | number }}
{% endfor %}

{{ bench.control_start() -}}
op
{% for vector in printed %}
print {{ vector }}
{% endfor %}
.endc
.end
