{% import "benches/common.j2" as common %}
{% macro pulse(low, high) %}{{ low | number }} {{ high | number }} {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2{% endmacro %}
* step: read-out closed on three memristor cells, steps at the loop's break between FB and COL and on VREF
{{ common.preamble(preamble, gmin) }}
.option reltol={{ reltol }}
* READ-OUT, LOOP CLOSED THROUGH THE INJECTION SOURCES
* A voltage step in vinj and a current step in iinj give the steps of 1 / (1 + Tv) and 1 / (1 + Ti), whose sum is
* the step of 1 / (1 + T). vsense carries the current into the COL side.
xdut col fb out vref prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 pulse({{ pulse(vref, vref) }})
vprog prog 0 0
cload out 0 {{ load | number }}
{{ common.operating_start(vref) }}
vinj inj fb pulse({{ pulse(0, 0) }})
vsense inj col 0
iinj 0 inj pulse({{ pulse(0, 0) }})

{{ common.cells(rows, vref, read, inductance) }}
{{ common.meter(vref, read) }}
{{ common.control_start() }}
set numdgt=12
{{ common.searches(levels, search_low, search_high, search_steps) }}
{% for case in cases %}

{{ common.case_start(case, rows) }}
alter @vinj[pulse] = [ {{ pulse(0, voltage_step) }} ]
tran {{ tran_step | number }} {{ stop | number }} 0 {{ tran_step | number }}
wrdata {{ case.voltage_file }} v(col)
destroy all
alter @vinj[pulse] = [ {{ pulse(0, 0) }} ]
alter @iinj[pulse] = [ {{ pulse(0, current_step) }} ]
tran {{ tran_step | number }} {{ stop | number }} 0 {{ tran_step | number }}
wrdata {{ case.current_file }} i(vsense)
destroy all
alter @iinj[pulse] = [ {{ pulse(0, 0) }} ]
alter @vref[pulse] = [ {{ pulse(vref, vref + voltage_step) }} ]
tran {{ tran_step | number }} {{ stop | number }} 0 {{ tran_step | number }}
wrdata {{ case.file }} v(col)
destroy all
alter @vref[pulse] = [ {{ pulse(vref, vref) }} ]
{% endfor %}
.endc
.end
