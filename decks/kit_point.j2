{# commands of one kit point, sent through the pipe into the circuit of decks/arcs.sp.j2; levels come from the kit's Liberty #}
{% import "arcs_point.j2" as arcs %}

{% macro edges(point, levels) %}
meas tran delay trig v({{ point.pin }}) val={{ levels.input }} {{ point.input_edge }}=1 targ v({{ point.output }}) val={{ levels.output }} {{ point.output_edge }}=last
meas tran slew trig v({{ point.output }}) val={{ levels.slew_from }} {{ point.output_edge }}=last targ v({{ point.output }}) val={{ levels.slew_to }} {{ point.output_edge }}=last
{% endmacro %}

{# the coarse run finds the edge, which sets the fine run's step and stop #}
{% macro coarse(point, stop, levels) %}
{{ arcs.sources(point) }}
tran {{ point.coarse_step }} {{ stop }} 0 {{ point.coarse_step }}
{{ edges(point, levels) }}
let step = min({{ point.ramp }}, abs(slew)) / 40
let settled = {{ point.ramp_end }} + abs(delay) + 3 * abs(slew) + 50p
echo @@fine $&step $&settled
destroy all
{% endmacro %}

{% macro fine(point, stop, step, levels) %}
tran {{ point.ramp }} {{ stop }} 0 {{ step }}
{{ edges(point, levels) }}
let final = v({{ point.output }})[length(time) - 1]
echo @@result $&delay $&slew $&final
destroy all
{% endmacro %}
