{% import "benches/common.j2" as common %}
* readout_offset: verify read of one cell at {{ level_ns | number }} nS beside two erased cells, with an offset at VREF
{{ common.preamble(preamble, gmin) }}
* Tight tolerances, because the two-point errors are differences of a few picoamperes.
.option reltol={{ reltol | number }} vntol={{ vntol | number }} abstol={{ abstol | number }}
* READ-OUT, COL AND FB JOINED
* voffset stands for the read-out's input offset. It lies between the VREF source and the read-out's VREF pin,
* so the rows stay at the true VREF.
xdut col col out vref_pin prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 {{ vref | number }}
voffset vref_pin vref 0
vprog prog 0 0
cload out 0 {{ load | number }}
* COL and OUT start at VREF, as in the offset runs.
.nodeset v(col)={{ vref | number }} v(out)={{ vref | number }}

* CELLS ON THE COLUMN
* Each state node is held at its level through a large inductor, a short at DC. The row sources also feed M1's
* current into the held VC, so the column current is taken from a 0 V source at each MINUS.
vnw vnw 0 {vdd}
{% for row in rows %}
x{{ row }} {{ row }} minus_{{ row }} 0 vnw 0 memristor
vcol_{{ row }} minus_{{ row }} col 0
v{{ row }} {{ row }} 0 {{ vref | number }}
l{{ row }} x{{ row }}.vc hold_{{ row }} {{ inductance | number }}
vhold_{{ row }} hold_{{ row }} 0 0
{% endfor %}

{{ common.meter(vref, read) }}
{{ common.control_start() }}
set numdgt=12
{{ common.search("vc_level", current, search_low, search_high, search_steps) }}
alter vhold_{{ tested }} dc = const.vc_level

* METER AT BOTH READ POLARITIES
{% for point in meter_points %}
{% if point.state == "level" %}
alter vmeter_vc dc = const.vc_level
{% else %}
alter vmeter_vc dc = {{ point.state | number }}
{% endif %}
alter vmeter_plus dc = {{ point.plus | number }}
op
let {{ point.name }} = -i(vmeter_plus)
print {{ point.name }}
destroy all
{% endfor %}

{% for case in cases %}
* {{ case.label | upper }}
alter voffset dc = {{ case.offset | number }}
{% for phase in phases %}
{% for row in rows %}
alter v{{ row }} dc = {{ (phase.rows[row]) | number }}
{% endfor %}
op
let {{ case.name }}_{{ phase.name }}_col = v(col)
let {{ case.name }}_{{ phase.name }}_out = v(out)
let {{ case.name }}_{{ phase.name }}_vref = v(vref)
print {{ case.name }}_{{ phase.name }}_col {{ case.name }}_{{ phase.name }}_out {{ case.name }}_{{ phase.name }}_vref
{% for row in rows %}
let {{ case.name }}_{{ phase.name }}_i_{{ row }} = -i(v{{ row }})
let {{ case.name }}_{{ phase.name }}_minus_{{ row }} = i(vcol_{{ row }})
let {{ case.name }}_{{ phase.name }}_vc_{{ row }} = v(x{{ row }}.vc) - v(hold_{{ row }})
print {{ case.name }}_{{ phase.name }}_i_{{ row }} {{ case.name }}_{{ phase.name }}_minus_{{ row }} {{ case.name }}_{{ phase.name }}_vc_{{ row }}
{% endfor %}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
