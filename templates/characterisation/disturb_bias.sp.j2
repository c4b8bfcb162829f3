{% import "characterisation/common.j2" as common %}
{% import "characterisation/disturb.j2" as disturb %}
* disturb bias: memristor with VC held at the read, M1, M4 and the M2/M3 stack alone, MiM units
{% for line in header %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.option gmin={{ gmin | number }} method=gear

* CELL WITH VC HELD
vnw vnw 0 {vdd}
vminus minus 0 {{ vref | number }}
vplus plus 0 {{ read | number }}
xprobe plus minus 0 vnw 0 memristor
vhold xprobe.vc 0 0
* A copy of the held VC drives the lone devices, so that their currents stay out of the cell's.
evc vc 0 xprobe.vc 0 1

* M1 ALONE
vm1_source m1_source 0 {{ read | number }}
vm1 m1_drain vc 0
{% for m in m1 %}{{ common.device(m) }}{% endfor %}

* M4 ALONE
vm4 m4_drain vc 0
{% for m in m4 %}{{ common.device(m) }}{% endfor %}

* STACK ALONE
vstack stack_source 0 {{ read | number }}
{% for m in stack %}{{ common.device(m) }}{% endfor %}

* STATE CAPACITOR
vcap cap_top 0 pwl(0 0 {{ ramp | number }} 1)
{% for index in range(units) %}
Xcap{{ index }} cap_top 0 sky130_fd_pr__cap_mim_m3_1 w={{ "%g" | format(cap_w) }} l={{ "%g" | format(cap_l) }}
{% endfor %}

{{ disturb.control_start() -}}
dc vhold 0 {{ read | number }} {{ sweep_step | number }}
* the waveform reader takes its scale from a column named time, so VC is renamed
let time = v(xprobe.vc)
setscale time
wrdata bias.txt i(vhold) i(vm1) i(vm4) i(vstack)
tran {{ (ramp / 100) | number }} {{ ramp | number }}
wrdata cap.txt i(vcap)
.endc
.end
