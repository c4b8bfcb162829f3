{% import "benches/common.j2" as common %}
* readout_program_cells: VC of the highest level, the current of an erased cell at each program amplitude, and the
* capacitance on COL when PROG opens
{{ common.preamble(preamble, gmin) }}
vnw vnw 0 {vdd}

{{ common.meter(vref, read) }}
* ERASED CELLS
* VC is forced to VSS, so each cell carries the current that a program pulse starts with.
{% for cell in erased %}
x{{ cell.name }} {{ cell.name }}_plus {{ cell.name }}_minus 0 vnw 0 memristor
v{{ cell.name }}_plus {{ cell.name }}_plus 0 {{ cell.amplitude | number }}
v{{ cell.name }}_minus {{ cell.name }}_minus 0 {{ vref | number }}
v{{ cell.name }}_vc x{{ cell.name }}.vc 0 0
{% endfor %}

* COLUMN IN READ MODE
* The cells of the pulse run with every row at VREF, each state node held at its VC through a large inductor,
* and a unit AC current into COL.
xdut col col out vref prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 {{ vref | number }}
vprog prog 0 0
cload out 0 {{ load | number }}
icol 0 col dc 0 ac 1
{% for cell in column %}
x{{ cell.row }} {{ cell.row }} col 0 vnw 0 memristor
v{{ cell.row }} {{ cell.row }} 0 {{ vref | number }}
l{{ cell.row }} x{{ cell.row }}.vc hold_{{ cell.row }} {{ inductance | number }}
vhold_{{ cell.row }} hold_{{ cell.row }} 0 0
{% endfor %}

{{ common.control_start() }}
set numdgt=12
{{ common.search(level, current, search_low, search_high, search_steps) }}
alter vmeter_vc dc = const.{{ level }}
{% for cell in column %}
alter vhold_{{ cell.row }} dc = {{ "const." ~ level if cell.level else 0 }}
{% endfor %}
op
let level_vc = const.{{ level }}
let meter_current = -i(vmeter_plus)
{% for cell in erased %}
let {{ cell.name }}_current = i(v{{ cell.name }}_minus)
{% endfor %}
print level_vc meter_current{% for cell in erased %} {{ cell.name }}_current{% endfor %} v(col) v(out){% for cell in column %} v(x{{ cell.row }}.vc) v(hold_{{ cell.row }}){% endfor %} > {{ file }}
ac dec {{ points }} {{ (frequency / 10) | number }} {{ (frequency * 10) | number }}
wrdata {{ ac_file }} v(col)
.endc
.end
