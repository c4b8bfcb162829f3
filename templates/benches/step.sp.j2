{% import "benches/common.j2" as common %}
* step: read-out closed on three memristor cells, steps at the loop's break between FB and COL and on VREF
{{ common.preamble(preamble, gmin) }}
.option reltol={{ reltol }}
* READ-OUT, LOOP CLOSED THROUGH THE INJECTION SOURCES
* A voltage step in vinj and a current step in iinj give the steps of 1 / (1 + Tv) and 1 / (1 + Ti), whose sum is
* the step of 1 / (1 + T). vsense carries the current into the COL side.
xdut col fb out vref prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 pulse({{ vref | number }} {{ vref | number }} {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2)
vprog prog 0 0
cload out 0 {{ load | number }}
vinj inj fb pulse(0 0 {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2)
vsense inj col 0
iinj 0 inj pulse(0 0 {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2)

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
alter @vinj[pulse] = [ 0 {{ voltage_step | number }} {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2 ]
tran {{ tran_step | number }} {{ stop | number }} 0 {{ tran_step | number }}
wrdata {{ case.voltage_file }} v(col)
destroy all
alter @vinj[pulse] = [ 0 0 {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2 ]
alter @iinj[pulse] = [ 0 {{ current_step | number }} {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2 ]
tran {{ tran_step | number }} {{ stop | number }} 0 {{ tran_step | number }}
wrdata {{ case.current_file }} i(vsense)
destroy all
alter @iinj[pulse] = [ 0 0 {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2 ]
alter @vref[pulse] = [ {{ vref | number }} {{ (vref + voltage_step) | number }} {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2 ]
tran {{ tran_step | number }} {{ stop | number }} 0 {{ tran_step | number }}
wrdata {{ case.file }} v(col)
destroy all
alter @vref[pulse] = [ {{ vref | number }} {{ vref | number }} {{ delay | number }} {{ edge | number }} {{ edge | number }} 1 2 ]
{% endfor %}
.endc
.end
