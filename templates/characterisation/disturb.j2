{% macro control_start() %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* wrdata keeps eight digits by default, too few for the VC step of a read at ss_cold
set numdgt=12
{% endmacro %}
