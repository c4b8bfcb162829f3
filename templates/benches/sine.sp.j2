{% import "benches/common.j2" as common %}
* {{ bench }}: memristor in emulate mode, {{ "%g" | format(amplitude * 1000) }} mV sine at the design frequency and at ten times it
{{ common.preamble(preamble, gmin) }}
* CELL
xdut plus minus decay vnw 0 memristor
vnw vnw 0 {vdd}
vminus minus 0 {{ vref }}
vplus plus 0 sin({{ vref }} {{ amplitude }} {{ runs[0].frequency | number }})
.ic v(xdut.vc)={{ vc_start }}

{{ common.mirror(mirror, decay_current) }}
{{ common.control_start() }}
{% for run in runs %}
* {{ run.label | upper }}
destroy all
alter @vplus[sin] = [ {{ vref }} {{ amplitude }} {{ run.frequency | number }} ]
tran {{ run.step | number }} {{ run.stop | number }} 0 {{ run.step | number }}
wrdata {{ run.file }} v(plus) v(minus) i(vplus) v(vnw) v(xdut.vc) v(xdut.x)

{% endfor %}
.endc
.end
