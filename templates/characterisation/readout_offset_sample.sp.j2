{% import "benches/common.j2" as common %}
* readout_offset: input offset of the read-out alone, {{ title }}
{{ common.preamble(preamble, gmin) }}
* The default reltol leaves V(COL) uncertain by about 1 uV, a few per cent of the nominal offset.
.option reltol={{ reltol | number }} vntol={{ vntol | number }} abstol={{ abstol | number }}
* READ-OUT, COL AND FB JOINED
* No current reaches the column, so OUT sits at COL and V(COL) - VREF is the input offset.
xdut col col out vref prog vdd 0 readout
vdd vdd 0 {vdd}
vref vref 0 {{ vref | number }}
vprog prog 0 0
cload out 0 {{ load | number }}
* Newton from zero needs gmin stepping, which failed on one sample, so COL and OUT start at VREF.
.nodeset v(col)={{ vref | number }} v(out)={{ vref | number }}

{{ common.control_start() }}
set numdgt=12
op
print v(col) v(vref) v(out)
{% for name in probes %}
print {{ name }}
{% endfor %}
.endc
.end
