{% import "benches/common.j2" as common %}
* idle: memristor input current with PLUS = MINUS = VREF, in hold at every level, in emulate and in erase mode
{{ common.preamble(preamble, gmin) }}
* CELLS
vnw vnw 0 {vdd}
vminus minus 0 {{ vref }}
verase erase 0 {vdd}
{% for cell in cells %}

* {{ cell.label }}
x{{ cell.name }} plus_{{ cell.name }} minus {{ cell.decay }} vnw 0 memristor
v{{ cell.source }} plus_{{ cell.name }} 0 {{ vref }}
{% if cell.vc is not none %}
.ic v(x{{ cell.name }}.vc)={{ cell.vc }}
{% endif %}
{% endfor %}

{{ common.mirror(mirror, decay_current) }}
{{ common.control_start() }}
tran {{ step | number }} {{ stop | number }} 0 {{ step | number }}
wrdata {{ file }}{% for cell in cells %} i(v{{ cell.source }}){% endfor %}

.endc
.end
