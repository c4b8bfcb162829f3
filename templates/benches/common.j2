{% macro preamble(lines, gmin) %}
{% for line in lines %}
{{ line }}
{% endfor %}
* Gear integration, because the trapezoidal rule rings on the current of an ideal source into the cell's
* capacitance after each edge, which moved a read of the retention bench by 0.8 %.
.option gmin={{ gmin }} method=gear
{% endmacro %}

{% macro mirror(devices, current) %}
* DECAY MIRROR
* A diode-connected copy of M4 carries I_D from an ideal source and sets M4's gate.
idecay 0 decay {{ current }}
{% for m in devices %}
X{{ m.name }} {{ m.d }} {{ m.g }} {{ m.s }} {{ m.b }} {{ m.model }} w={{ "%g" | format(m.w) }} l={{ "%g" | format(m.l) }}
{% endfor %}
{% endmacro %}

{% macro control_start() %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% endmacro %}

{% macro cells(rows, vref, read, inductance) %}
* CELLS ON THE COLUMN
* Each state node is held at its level through a large inductor, a short at DC and an open circuit at the
* frequencies of the bench, because M1 and the leakage on VC would move it in .op through any resistor.
vnw vnw 0 {vdd}
{% for row in rows %}
x{{ row }} {{ row }} col 0 vnw 0 memristor
v{{ row }} {{ row }} 0 {{ (vref + read) | number }}
l{{ row }} x{{ row }}.vc hold_{{ row }} {{ inductance | number }}
vhold_{{ row }} hold_{{ row }} 0 0
{% endfor %}
{% endmacro %}

{% macro meter(vref, read) %}
* METER
* One more cell alone, with its state node forced by a source, finds the VC of each level at the read voltage.
xmeter meter_plus meter_minus 0 vnw 0 memristor
vmeter_plus meter_plus 0 {{ (vref + read) | number }}
vmeter_minus meter_minus 0 {{ vref | number }}
vmeter_vc xmeter.vc 0 0
{% endmacro %}

{% macro search(name, current, low, high, steps) %}
* SEARCH FOR THE VC OF {{ name | upper }}
* G falls as VC rises, so bisection on the meter's current. Vectors live in the const plot, because every op
* makes a new plot.
setplot const
let {{ name }} = 0
let search_low = {{ low | number }}
let search_high = {{ high | number }}
let search_step = 0
while search_step < {{ steps }}
  let const.{{ name }} = (search_low + search_high) / 2
  alter vmeter_vc dc = const.{{ name }}
  op
  let meter_current = -i(vmeter_plus)
  if meter_current > {{ current | number }}
    let const.search_low = const.{{ name }}
  else
    let const.search_high = const.{{ name }}
  end
  destroy all
  let const.search_step = const.search_step + 1
end
{% endmacro %}

{% macro hold(rows, level) %}
alter vmeter_vc dc = const.{{ level }}
{% for row in rows %}
alter vhold_{{ row }} dc = const.{{ level }}
{% endfor %}
{% endmacro %}

{% macro print_dc(file, rows) %}
print v(col) v(vref) v(out) i(vmeter_plus){% for row in rows %} v(x{{ row }}.vc) v(hold_{{ row }}) i(v{{ row }}){% endfor %} > {{ file }}
{% endmacro %}

{% macro searches(levels, low, high, steps) %}
{% for level in levels %}
{{ search(level.name, level.current, low, high, steps) }}
{% endfor %}
* VDD of the corner, for PROG in program mode
setplot const
let supply = 0
op
let const.supply = v(vdd)
destroy all
{% endmacro %}

{% macro case_start(case, rows) %}
* {{ case.label | upper }}
{{ hold(rows, case.level) }}
alter vprog dc = {{ "const.supply" if case.program else "0" }}
{% endmacro %}

{% macro operating_start(vref) %}
* START OF THE OPERATING POINT
* The solve starts from COL at VREF and OUT halfway to ground, because from ngspice's own start, with gmin at
* 1e-18 S, it settled once on a state with COL 0.9 V above VDD and the supply sinking 2 mA.
.nodeset v(col)={{ vref | number }} v(out)={{ (vref / 2) | number }}
{% endmacro %}
