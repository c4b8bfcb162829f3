* readout rf: one chain of xhigh poly segments alone at the corner, 1 V across it
{% for line in preamble %}
{{ line }}
{% endfor %}
vchain top 0 1
{% for segment in segments %}
x{{ segment.name }} {{ segment.a }} {{ segment.b }} 0 {{ resistor }} w={{ "%g" | format(width) }} l={{ "%g" | format(segment.length) }}
{% endfor %}
* TEMPERATURE COEFFICIENTS
* The kit's expressions of the body's tc1 and tc2, evaluated at the corner's parameters as sources.
vtc1 tc1 0 {{ "{" ~ tc1 ~ "}" }}
vtc2 tc2 0 {{ "{" ~ tc2 ~ "}" }}
.control
set num_threads=1
set numdgt=12
op
print i(vchain) v(tc1) v(tc2) > {{ file }}
.endc
.end
