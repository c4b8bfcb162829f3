{% import "benches/common.j2" as common %}
* {{ bench }}: memristor in emulate mode, {{ "%g" | format(amplitude * 1000) }} mV sine at the design frequency and at ten times it
{{ common.preamble(preamble, gmin) }}
* CELL
xdut plus minus decay vnw 0 memristor
vnw vnw 0 {vdd}
vminus minus 0 {{ vref }}
vplus plus 0 sin({{ vref }} {{ amplitude }} {{ runs[0].frequency | number }})

{{ common.mirror(mirror, "pwl(" ~ erase_pwl ~ ")") }}
* The mirror starts at the erase current, so the operating point puts VC at VSS, and falls to I_D within
* {{ "%g" | format(erase_time * 1e6) }} us. This preset needs no .ic on VC, whose name a faulted layout may lose.
{{ common.control_start() }}
{% for run in runs %}
* {{ run.label | upper }}
destroy all
alter @vplus[sin] = [ {{ vref }} {{ amplitude }} {{ run.frequency | number }} ]
tran {{ run.step | number }} {{ run.stop | number }} 0 {{ run.step | number }}
wrdata {{ run.file }} {{ probes | join(' ') }}

{% endfor %}
.endc
.end
