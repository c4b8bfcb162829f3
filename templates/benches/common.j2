{% macro preamble(lines, gmin) %}
{% for line in lines %}
{{ line }}
{% endfor %}
* Gear integration, because the trapezoidal rule rings on the current of an ideal source into the cell's
* capacitance after each edge, which moved a read of the retention bench by 0.8 %.
.option gmin={{ gmin }} method=gear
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
