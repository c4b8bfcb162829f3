{% import "benches/common.j2" as common %}
* retention: memristor in hold at the middle level, read, {{ "%g" | format(hold) }} s with PLUS = MINUS = VREF, read again
{{ common.preamble(preamble, gmin) }}
* CELL IN HOLD
xdut plus minus 0 vnw 0 memristor
vnw vnw 0 {vdd}
vminus minus 0 {{ vref }}
vplus plus 0 pwl({% for t, v in pwl %}{{ t | number }} {{ v | number }}{{ " " if not loop.last }}{% endfor %})
.ic v(xdut.vc)={{ vc }}

{{ common.control_start() }}
tran {{ step | number }} {{ stop | number }} 0 {{ step | number }}
wrdata {{ file }} i(vplus) v(xdut.vc)
.endc
.end
