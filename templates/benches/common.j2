{% macro preamble(lines, gmin) %}
{% for line in lines %}
{{ line }}
{% endfor %}
.option gmin={{ gmin }}
{% endmacro %}

{% macro mirror(devices, current) %}
* DECAY MIRROR
* A diode-connected copy of M4 carries I_D from an ideal source and sets M4's gate.
idecay 0 decay {{ current }}
{% for m in devices %}
X{{ m.name }} {{ m.d }} {{ m.g }} {{ m.s }} {{ m.b }} {{ m.model }} w={{ "%g" | format(m.w) }} l={{ "%g" | format(m.l) }}
{% endfor %}
{% endmacro %}

{% macro control_start() %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% endmacro %}
