{% import "benches/common.j2" as bench %}
{% import "characterisation/common.j2" as common %}
{% macro diffusions(row) %}
ad={{ "%g" | format(row.area) }} as={{ "%g" | format(row.area) }} pd={{ "%g" | format(row.perimeter) }} ps={{ "%g" | format(row.perimeter) }}
{%- endmacro %}
* leakage: {{ title }}
{{ bench.preamble(preamble, gmin) }}
vnw vnw 0 {vdd}
{% for case in cases %}
{% for source in case.sources %}
{{ source.name }} {{ source.node }} 0 {{ source.volts | number }}
{% endfor %}
{% for row in case.rows %}
{{ common.device(row, diffusions(row)) -}}
{% endfor %}
{% endfor %}

{{ bench.control_start() -}}
op
{% for vector in printed %}
print {{ vector }}
{% endfor %}
.endc
.end
