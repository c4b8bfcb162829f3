{% import "characterisation/common.j2" as common %}
* {{ title }}

.subckt memristor PLUS MINUS DECAY VNW VSS
{# device() ends its own line, so the newline after it is dropped #}
{% for m in transistors %}
{{ common.device(m) -}}
{% endfor %}
{% if write_level is not none %}
VWRITE WRITE VSS {{ write_level | number }}
{% endif %}
{% for index in range(caps) %}
XC{{ index }} VC MINUS sky130_fd_pr__cap_mim_m3_1 w={{ cap_w | number }} l={{ cap_l | number }}
{% endfor %}
.ends memristor
