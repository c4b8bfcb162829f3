{% import "benches/common.j2" as bench %}
{% import "characterisation/common.j2" as common %}
* conductance: {{ title }}
{% for line in header %}
{{ line }}
{% endfor %}
.option gmin={{ gmin | number }} method=gear

vnw vnw 0 {vdd}
vminus minus 0 {{ vref | number }}
vgate gate 0 {{ start | number }}
{% for stack in stacks %}

* STACK {{ stack.label | upper }}
vplus_{{ stack.label }} plus_{{ stack.label }} 0 {{ plus | number }}
{% for m in stack.rows %}{{ common.device(m) }}{% endfor %}
{% endfor %}

{{ bench.control_start() -}}
{% for alter in alters %}
let {{ alter.base }} = {{ alter.name }}
alter {{ alter.name }} = {{ alter.base }} + {{ threshold_step | number }}
{% endfor %}
dc vgate {{ start | number }} {{ stop | number }} {{ step | number }}
wrdata stack.txt{% for stack in stacks %} i(vplus_{{ stack.label }}){% endfor %}

{% for name in printed %}
print {{ name }}
{% endfor %}
.endc
.end
