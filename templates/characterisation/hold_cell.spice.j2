{% import "characterisation/common.j2" as common %}
{% for line in head %}
{{ line }}
{% endfor %}
.subckt {{ cell }} {{ ports | join(" ") }}
{% for line in before %}
{{ line }}
{% endfor %}
{% if m4_line %}
{{ m4_line }}
{% endif %}
{% for row in m4 %}
{{ common.device(row, "ad=%s as=%s pd=%s ps=%s" | format(junctions.ad, junctions["as"], junctions.pd, junctions.ps)) -}}
{% endfor %}
{% for line in after %}
{{ line }}
{% endfor %}
.ends {{ cell }}
{% for line in tail %}
{{ line }}
{% endfor %}
