{% import "benches/common.j2" as common %}
* step: read-out closed on three memristor cells, a small step on VREF; COL follows it through T / (1 + T)
{{ common.preamble(preamble, gmin) }}
* READ-OUT, COL AND FB JOINED
xdut col col out vref prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 pulse({{ vref | number }} {{ (vref + step) | number }} {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2)
vprog prog 0 0
cload out 0 {{ load | number }}

{{ common.cells(rows, vref, read, inductance) }}
{{ common.meter(vref, read) }}
{{ common.control_start() }}
set numdgt=12
{% for level in levels %}
{{ common.search(level.name, level.current, search_low, search_high, search_steps) }}
{% endfor %}
setplot const
let supply = 0
op
let const.supply = v(vdd)
destroy all
{% for case in cases %}

* {{ case.label | upper }}
{{ common.hold(rows, case.level) }}
alter vprog dc = {{ "const.supply" if case.program else "0" }}
tran {{ tran_step | number }} {{ stop | number }} 0 {{ tran_step | number }}
wrdata {{ case.file }} v(col) v(out) v(vref)
destroy all
{% endfor %}
.endc
.end
