* review case 2: state node held at a low level, DECAY at VSS
.lib {{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {{ netlist }}
.temp 27
.option gmin={{ gmin }}

* HELD CELL
xcell plus minus 0 vnw 0 memristor
vnw vnw 0 1.8
vplus plus 0 0.9
vminus minus 0 0.9
.ic v(xcell.vc)={{ vc }}

* PROBE CELL
* ngspice flattens subcircuits by name, so a top-level source on xprobe.vc holds the probe's internal state node.
xprobe probe_plus minus 0 vnw 0 memristor
vprobe_plus probe_plus 0 0.9
vprobe_state xprobe.vc 0 {{ vc }}

.control
set num_threads=1

* CURRENT INTO VC AT THE START
op
let i_vc_fa = i(vprobe_state) * 1e15
let i_m1_fa = -@m.xprobe.xm1_0_0.m{{ m1_model }}[id] * 1e15
let i_m4_fa = -@m.xprobe.xm4_0_0.m{{ m4_model }}[id] * 1e15
print i_vc_fa i_m1_fa i_m4_fa

* CONDUCTANCE AT THE START
alter vprobe_plus dc = 1.0
op
let g_start_ns = -i(vprobe_plus) / 0.1 * 1e9
print g_start_ns

* HOLD
tran 10u 10m 0 10u
let dvc = v(xcell.vc) - v(xcell.vc)[0]
meas tran dvc_1ms find dvc at=1m
meas tran dvc_10ms find dvc at=10m
let dvc_1ms_uv = dvc_1ms * 1e6
let dvc_10ms_uv = dvc_10ms * 1e6
let c_state_pf = op1.i_vc_fa * 1e-15 * 10e-3 / dvc_10ms * 1e12
let vc_end = v(xcell.vc)[length(dvc) - 1]
print dvc_1ms_uv dvc_10ms_uv c_state_pf

* CONDUCTANCE AT THE END
alter vprobe_state dc = $&vc_end
op
let g_end_ns = -i(vprobe_plus) / 0.1 * 1e9
let dg_pct = 100 * (g_end_ns - op2.g_start_ns) / op2.g_start_ns
print g_end_ns dg_pct
.endc
.end
