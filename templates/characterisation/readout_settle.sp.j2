{% import "benches/common.j2" as common %}
* readout settle: read-out closed on three memristor cells, every row steps to the read voltage and back
{{ common.preamble(preamble, gmin) }}
.option reltol={{ reltol }}
* READ-OUT, COL AND FB JOINED
xdut col col out vref prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 {{ vref | number }}
vprog prog 0 0
cload out 0 {{ load | number }}

* CELLS ON THE COLUMN
* Each state node is held at its level through a large inductor, whose current stays at its operating-point value
* over the run, so VC floats as in a read.
vnw vnw 0 {vdd}
{% for row in rows %}
x{{ row }} {{ row }} col 0 vnw 0 memristor
v{{ row }} {{ row }} 0 pulse({{ vref | number }} {{ (vref + read) | number }} {{ rise | number }} {{ edge | number }} {{ edge | number }} {{ width | number }} 1)
l{{ row }} x{{ row }}.vc hold_{{ row }} {{ inductance | number }}
vhold_{{ row }} hold_{{ row }} 0 0
{% endfor %}
{{ common.meter(vref, read) }}
{{ common.control_start() }}
set numdgt=12
{{ common.searches(levels, search_low, search_high, search_steps) }}
{% for case in cases %}

* {{ case.label | upper }}
{{ common.hold(rows, case.level) }}
tran {{ step | number }} {{ stop | number }} 0 {{ step | number }}
wrdata {{ case.file }} v(out) v(col)
destroy all
{% endfor %}
.endc
.end
