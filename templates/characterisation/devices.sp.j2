{% import "benches/common.j2" as bench %}
{% import "characterisation/common.j2" as common %}
* {{ flavour }} Id against Vsg at {{ corner }}
{% for line in header %}
{{ line }}
{% endfor %}
.option gmin={{ gmin | number }} method=gear
vbody body 0 {{ "{vdd}" if pmos else "0" }}
vsweep sweep 0 0

* ONE COPY PER SOURCE-TO-WELL BIAS
* The ammeter reads the current into the source (out of it for the nfet) as positive.
{% for copy in copies %}
{% set k = loop.index0 %}
{% if pmos %}
vs{{ k }} s{{ k }} 0 {{ "{vdd-%s}" | format(copy.vsb | number) }}
vm{{ k }} s{{ k }} a{{ k }} 0
eg{{ k }} g{{ k }} s{{ k }} 0 sweep 1
{% else %}
vs{{ k }} s{{ k }} 0 {{ copy.vsb | number }}
vm{{ k }} a{{ k }} s{{ k }} 0
eg{{ k }} g{{ k }} s{{ k }} sweep 0 1
{% endif %}
vd{{ k }} d{{ k }} s{{ k }} {{ drain | number }}
{% for m in copy.rows %}{{ common.device(m) }}{% endfor %}
{% endfor %}

{{ bench.control_start() }}
dc vsweep {{ sweep[0] | number }} {{ sweep[1] | number }} {{ sweep[2] | number }}
wrdata sweep.txt{% for copy in copies %} i(vm{{ loop.index0 }}){% endfor %}

op
show m.x{{ copies[0].rows[0].name }}.m{{ copies[0].rows[0].model }} : model leff weff
.endc
.end
