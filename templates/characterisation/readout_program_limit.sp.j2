{% import "benches/common.j2" as common %}
{% macro figures(names) %}
let excursion = v(col) - v(vref)
{% for item in sums if item.name in names %}
let {{ item.name }} = 0
{% for device in item.devices %}
let {{ item.name }} = {{ item.name }} + @{{ device }}[{{ item.parameter }}]
{% endfor %}
{% endfor %}
{% endmacro %}
{% macro bisect(search) %}
* BISECTION FOR THE {{ search.title | upper }}
setplot const
let {{ search.name }}_low = 0
let {{ search.name }}_high = const.top
let search_step = 0
while search_step < {{ steps }}
  let const.pulse = (const.{{ search.name }}_low + const.{{ search.name }}_high) / 2
  alter ipulse dc = const.pulse
  op
{{ figures(tracked) | indent(2, true) }}
  if {{ search.test }}
    let const.{{ search.name }}_low = const.pulse
  else
    let const.{{ search.name }}_high = const.pulse
  end
  destroy all
  let const.search_step = const.search_step + 1
end
{% for end in ("low", "high") %}
alter ipulse dc = const.{{ search.name }}_{{ end }}
op
{{ figures(tracked) }}
let pulse_current = const.{{ search.name }}_{{ end }}
print pulse_current excursion v(col) v(out){% for name in tracked %} {{ name }}{% endfor %} > {{ search[end ~ '_file'] }}
destroy all
{% endfor %}
{% endmacro %}
* readout_program: read-out in program mode, COL and FB joined, a DC current into COL
{{ common.preamble(preamble, gmin) }}
* Newton from zero stalls on this loop at gmin = 1e-18 S and falls back to gmin stepping, which failed at
* ss_cold, so every operating point is given more iterations.
.option itl1={{ iterations }}

* READ-OUT IN PROGRAM MODE
xdut col col out vref prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 {{ vref | number }}
vprog prog 0 {vdd}
cload out 0 {{ load | number }}
ipulse 0 col dc 0

{{ common.control_start() }}
set numdgt=12

* OPERATING POINT WITHOUT PULSE
setplot const
let top = 0
let driver_start = 0
let pulse = 0
op
{{ figures(sums | map(attribute="name") | list) }}
{% for probe in probes %}
let {{ probe.name }} = @{{ probe.device }}[{{ probe.parameter }}]
{% endfor %}
print excursion v(col) v(out) v(vdd){% for item in sums %} {{ item.name }}{% endfor %}{% for probe in probes %} {{ probe.name }}{% endfor %} > {{ operating_file }}
let const.top = {{ top_share | number }} * sink_current
let const.driver_start = driver_current
destroy all
{% for point in points %}

* AT {{ (point.current * 1e6) | number }} UA
alter ipulse dc = {{ point.current | number }}
op
{{ figures(tracked) }}
let pulse_current = {{ point.current | number }}
print pulse_current excursion v(col) v(out){% for name in tracked %} {{ name }}{% endfor %} > {{ point.file }}
destroy all
{% endfor %}
{% for search in searches %}

{{ bisect(search) }}
{% endfor %}
.endc
.end
