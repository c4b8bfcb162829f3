{% import "benches/common.j2" as common %}
* psrr: read-out supply rejection, loop closed on three memristor cells at the highest level, 1 V AC on VDD
{{ common.preamble(preamble, gmin) }}
* READ-OUT, COL AND FB JOINED
xdut col col out vref prog vdd 0 readout
vdd vdd 0 dc {vdd} ac 1
vref vref 0 {{ vref | number }}
vprog prog 0 0
cload out 0 {{ load | number }}
{{ common.operating_start(vref) }}

{{ common.cells(rows, vref, read, inductance) }}
{{ common.meter(vref, read) }}
{{ common.control_start() }}
set numdgt=12
{{ common.search("vc_high", current, search_low, search_high, search_steps) }}
{{ common.hold(rows, "vc_high") }}
op
{{ common.print_dc(dc_file, rows) }}
ac dec {{ points }} {{ start | number }} {{ stop | number }}
wrdata {{ ac_file }} v(vdd) v(out)
.endc
.end
