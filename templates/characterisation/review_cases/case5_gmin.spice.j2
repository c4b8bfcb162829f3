* review case 5: sine drive with the default and a negligible gmin
.lib {{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {{ netlist }}
.temp 27
.option gmin={{ gmin }}
{% set period = 1 / frequency %}
{% set step = period / 20000 %}

* DRIVEN CELL
xcell plus minus 0 vnw 0 memristor
vnw vnw 0 1.8
vplus plus 0 sin(0.9 0.6 {{ frequency }})
vminus minus 0 0.9
.ic v(xcell.vc)=0.9

* PROBE CELL
* ngspice flattens subcircuits by name, so a top-level source on xprobe.vc holds the probe's internal state node.
xprobe probe_plus minus 0 vnw 0 memristor
vprobe_plus probe_plus 0 0.9
vprobe_state xprobe.vc 0 0.9

.control
set num_threads=1

* CURRENT INTO VC AT THE START
op
let i_vc_pa = i(vprobe_state) * 1e12
print i_vc_pa

* FIVE CYCLES
* The step is a 20000th of a period because at 2000 the mean of VC drifts by 0.3 mV per cycle from integration error alone.
tran {{ step }} {{ 5 * period }} 0 {{ step }}
let i_plus = -i(vplus)
let i_abs = abs(i_plus)
meas tran i_peak max i_abs from={{ 4 * period }} to={{ 5 * period }}
meas tran i_rise find i_plus at={{ 4 * period }}
meas tran i_fall find i_plus at={{ 4.5 * period }}
meas tran vc_mean_4 avg v(xcell.vc) from={{ 3 * period }} to={{ 4 * period }}
meas tran vc_mean_5 avg v(xcell.vc) from={{ 4 * period }} to={{ 5 * period }}
let i_peak_na = i_peak * 1e9
let zero_rise_pct = 100 * i_rise / i_peak
let zero_fall_pct = 100 * i_fall / i_peak
let vc_mean_v = vc_mean_5
let vc_step_mv = (vc_mean_5 - vc_mean_4) * 1e3
print i_peak_na zero_rise_pct zero_fall_pct vc_mean_v vc_step_mv
.endc
.end
