{% import "benches/common.j2" as common %}
* readout_noise: output noise of the read-out in a verify of the lowest level, with two neighbours on the column
{{ common.preamble(preamble, gmin) }}
* READ-OUT, COL AND FB JOINED
* vref carries the AC value that the noise command refers its input noise to, and vcolumn the column's current.
xdut input input out vref prog vdd 0 readout
vcolumn col input 0
vdd vdd 0 {vdd}
vref vref 0 dc {{ vref | number }} ac 1
vprog prog 0 0
cload out 0 {{ load | number }}

* CELLS ON THE COLUMN
* Each state node is held through a large inductor, a short at DC and an open circuit at the frequencies of the
* noise runs, because M1 and the leakage on VC would move it in .op through any resistor.
vnw vnw 0 {vdd}
{% for cell in cells %}
x{{ cell.row }} {{ cell.row }} col 0 vnw 0 memristor
v{{ cell.row }} {{ cell.row }} 0 {{ cell.plus | number }}
l{{ cell.row }} x{{ cell.row }}.vc hold_{{ cell.row }} {{ inductance | number }}
vhold_{{ cell.row }} hold_{{ cell.row }} 0 0
{% endfor %}

{{ common.meter(vref, read) }}
* RF COPY
* The same chain of resistors between copies of COL and OUT, so that its current gives Rf at the operating point.
ecopy_col copy_col 0 col 0 1
vcopy copy_col copy_top 0
ecopy_out copy_out 0 out 0 1
{% for resistor in copy %}
xcopy{{ loop.index0 }} {{ resistor.a }} {{ resistor.b }} 0 {{ resistor.model }} w={{ resistor.w | number }} l={{ resistor.l | number }}
{% endfor %}

* RF THERMAL NOISE
* ngspice turns the body of the kit's xhigh poly resistor into a behavioural source, which has no noise. rnoise
* takes Rf's value after the operating point, its thermal noise current flows in the short vnoise, and fnoise
* puts that current between OUT and the read-out's COL.
rnoise noise 0 1e6
vnoise noise 0 0
fnoise out input vnoise 1

{{ common.control_start() }}
set numdgt=12
{% for level in levels %}
{{ common.search(level.name, level.current, search_low, search_high, search_steps) }}
{% endfor %}
setplot const
let rf = 0
let supply = 0
{% for case in cases %}

* {{ case.label | upper }}
* The meter at the neighbours' VC gives their current at the read voltage, and with PLUS just above and just
* below VREF their conductance at zero bias.
alter vmeter_vc dc = {{ case.neighbours }}
alter vmeter_plus dc = {{ (vref + read) | number }}
op
print i(vmeter_plus) > {{ case.level_file }}
destroy all
{% for probe in case.probes %}
alter vmeter_plus dc = {{ probe.plus | number }}
op
print i(vmeter_plus) > {{ probe.file }}
destroy all
{% endfor %}
alter vmeter_vc dc = const.{{ read_level }}
alter vmeter_plus dc = {{ (vref + read) | number }}
{% for cell in cells %}
alter vhold_{{ cell.row }} dc = {{ "const." ~ read_level if cell.held else case.neighbours }}
{% endfor %}
alter vprog dc = 0
op
print v(col) v(vref) v(out) i(vmeter_plus) i(vcopy) i(vcolumn){% for cell in cells %} v(x{{ cell.row }}.vc) v(hold_{{ cell.row }}) i(v{{ cell.row }}) i(vhold_{{ cell.row }}){% endfor %} > {{ case.op_file }}
let const.rf = (v(col) - v(out)) / i(vcopy)
let const.supply = v(vdd)
alter rnoise = const.rf
destroy all
{% for run in case.runs %}

* {{ run.label | upper }}
alter @fnoise[gain] = {{ run.gain }}
alter vprog dc = {{ "const.supply" if run.program else "0" }}
noise v(out) vref dec {{ points }} {{ start | number }} {{ stop | number }}
setplot noise1
wrdata {{ run.file }} onoise_spectrum inoise_spectrum
destroy all
{% endfor %}
{% endfor %}
.endc
.end
