{% import "benches/common.j2" as common %}
{% macro pulse(low, high, delay, width) %}pulse({{ low | number }} {{ high | number }} {{ delay | number }} {{ edge | number }} {{ edge | number }} {{ width | number }} {{ period | number }}){% endmacro %}
* readout_program_pulse: one program pulse of {{ amplitude | number }} V on {{ cells[0].row }}, then PROG opens
{{ common.preamble(preamble, gmin) }}

* READ-OUT, FB JOINED TO COL AS IN THE CROSSBAR
xdut col col out vref prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 {{ vref | number }}
vprog prog 0 {{ pulse(0, supply, prog_delay, prog_width) }}
cload out 0 {{ load | number }}

* CELLS ON THE COLUMN
* Each MINUS reaches COL through a 0 V source that carries the cell's current.
vnw vnw 0 {vdd}
{% for cell in cells %}
x{{ cell.row }} {{ cell.row }} minus_{{ cell.row }} 0 vnw 0 memristor
vsense_{{ cell.row }} minus_{{ cell.row }} col 0
v{{ cell.row }} {{ cell.row }} 0 {{ pulse(vref, cell.high, row_delay, row_width) }}
{% endfor %}
.ic{% for cell in cells %} v(x{{ cell.row }}.vc)={{ cell.vc | number }}{% endfor %}


{{ common.control_start() }}
set numdgt=12
tran {{ step | number }} {{ stop | number }} 0 {{ step | number }}
wrdata {{ file }} v(col) v(out) v(prog){% for cell in cells %} v({{ cell.row }}) i(vsense_{{ cell.row }}) v(x{{ cell.row }}.vc){% endfor %}

.endc
.end
