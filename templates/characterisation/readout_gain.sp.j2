{% import "benches/common.j2" as common %}
* readout gain: open-loop gain of the read-out against a column current from an ideal source
{{ common.preamble(preamble, gmin) }}
* READ-OUT, LOOP OPEN AT AC
* The inductor joins COL to FB at DC, so the loop sets the operating point, and the two capacitors hold both at AC
* ground, so OUT drives Rf and Cf into ground as it does into the closed loop's virtual ground.
xdut col fb out vref_in prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 {{ vref | number }}
vin vref_in vref dc 0 ac 1
vprog prog 0 0
cload out 0 {{ load | number }}
lbreak col fb {{ inductance | number }}
ccol col 0 {{ ground | number }}
cfb fb 0 {{ ground | number }}
icol 0 fb dc 0

{{ common.control_start() }}
set numdgt=12
{% for point in points %}

* COLUMN CURRENT {{ "%.4g" | format(point.current * 1e9) }} NA
alter icol dc = {{ point.current | number }}
op
print v(out) v(col) i(vdd){% for name in probes %} {{ name }}{% endfor %} > {{ point.op_file }}
destroy all
ac dec {{ per_decade }} {{ start | number }} {{ stop | number }}
wrdata {{ point.ac_file }} v(out) v(vref_in)
destroy all
{% endfor %}
.endc
.end
