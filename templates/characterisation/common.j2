{% macro device(m, extra="") %}
X{{ m.name }} {{ m.d }} {{ m.g }} {{ m.s }} {{ m.b }} {{ m.model }} w={{ "%g" | format(m.w) }} l={{ "%g" | format(m.l) }}{{ " " ~ extra if extra }}
{% endmacro %}
