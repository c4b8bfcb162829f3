* review case 1: cell conductance against the well bias
.lib {{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {{ netlist }}
.temp 27
.option gmin=1e-18

* CELL AND SOURCES
xcell plus minus 0 vnw 0 memristor
vnw vnw 0 1.80
vplus plus 0 1.0
vminus minus 0 0.9

* ngspice flattens subcircuits by name, so a top-level source on xcell.vc holds the cell's internal state node.
vstate xcell.vc 0 {{ vc }}

.control
set num_threads=1

* READ AT VNW = 1.80 V
op
let vc_v = v(xcell.vc)
let i_read_na = -i(vplus) * 1e9
let g_180_ns = -i(vplus) / 0.1 * 1e9
print vc_v i_read_na g_180_ns

* READ AT VNW = 1.85 V
alter vnw dc = 1.85
op
let g_185_ns = -i(vplus) / 0.1 * 1e9
let dg_pct = 100 * (g_185_ns - op1.g_180_ns) / op1.g_180_ns
print g_185_ns dg_pct
.endc
.end
