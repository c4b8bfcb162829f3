{% import "benches/common.j2" as common %}
* loop: read-out loop gain by double injection between FB and COL, three memristor cells on the column
{{ common.preamble(preamble, gmin) }}
* READ-OUT, LOOP BROKEN BETWEEN FB AND COL
* vinj injects the voltage and iinj the current; each AC run drives one of them.
xdut col fb out vref prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 {{ vref | number }}
vprog prog 0 0
cload out 0 {{ load | number }}
{{ common.operating_start(vref) }}
vinj col fb dc 0 ac 1
iinj 0 col dc 0 ac 0

{{ common.cells(rows, vref, read, inductance) }}
{{ common.meter(vref, read) }}
{{ common.control_start() }}
set numdgt=12
{{ common.searches(levels, search_low, search_high, search_steps) }}
{% for case in cases %}

{{ common.case_start(case, rows) }}
op
{{ common.print_dc(case.dc_file, rows) }}
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec {{ points }} {{ start | number }} {{ stop | number }}
wrdata {{ case.voltage_file }} v(col) v(fb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec {{ points }} {{ start | number }} {{ stop | number }}
wrdata {{ case.current_file }} i(vinj)
destroy all
{% endfor %}
.endc
.end
