{# commands of one point, sent through the pipe; each macro runs one transient to stop #}
{% macro sources(point) %}
{% for pin, wave in point.waves.items() %}
alter @v{{ pin }}[pwl] = [ {{ wave }} ]
{% endfor %}
{% for pin, load in point.loads.items() %}
alter cload_{{ pin }} = {{ load }}
{% endfor %}
{% for pin, (ohm, wave, control) in point.holds.items() %}
alter rhold_{{ pin }} = {{ ohm }}
alter @vhold_{{ pin }}[pwl] = [ {{ wave }} ]
alter @vswitch_{{ pin }}[pwl] = [ {{ control }} ]
{% endfor %}
{% endmacro %}

{% macro edges(point, vdd) %}
meas tran delay trig v({{ point.pin }}) val={{ vdd / 2 }} {{ point.input_edge }}=1{% if point.trigger_after %} td={{ point.trigger_after }}{% endif %} targ v({{ point.output }}) val={{ vdd / 2 }} {{ point.output_edge }}=last
meas tran slew trig v({{ point.output }}) val={{ point.slew_from }} {{ point.output_edge }}=last targ v({{ point.output }}) val={{ point.slew_to }} {{ point.output_edge }}=last
{% endmacro %}

{# the coarse run finds the edge, which sets the fine run's step and stop #}
{% macro coarse(point, stop, vdd) %}
{{ sources(point) }}
tran {{ point.coarse_step }} {{ stop }} 0 {{ point.coarse_step }}
{{ edges(point, vdd) }}
let step = min({{ point.ramp }}, abs(slew)) / 40
let settled = {{ point.ramp_end }} + abs(delay) + 3 * abs(slew) + 50p
echo @@fine $&step $&settled
destroy all
{% endmacro %}

{% macro fine(point, stop, step, vdd) %}
tran {{ point.ramp }} {{ stop }} 0 {{ step }}
{{ edges(point, vdd) }}
let final = v({{ point.output }})[length(time) - 1]
echo @@result $&delay $&slew $&final
{% if point.start_at is not none %}
meas tran start find v({{ point.output }}) at={{ point.start_at }}
echo @@start $&start
{% endif %}
destroy all
{% endmacro %}

{# a released output: the coarse run finds how fast Z leaves its rail, which sets the fine run's step and stop #}
{% macro disable_edges(point, vdd) %}
meas tran delay trig v({{ point.pin }}) val={{ vdd / 2 }} {{ point.input_edge }}=1 targ v({{ point.output }}) val={{ point.threshold }} {{ point.output_edge }}=1
{% endmacro %}

{% macro disable_coarse(point, stop, vdd) %}
{{ sources(point) }}
tran {{ point.tstop / 400 }} {{ stop }} 0 {{ point.max_step }}
{{ disable_edges(point, vdd) }}
meas tran early trig v({{ point.pin }}) val={{ vdd / 2 }} {{ point.input_edge }}=1 targ v({{ point.output }}) val={{ point.early }} {{ point.output_edge }}=1
let step = min({{ point.ramp }}, abs(delay - early)) / 40
let settled = {{ point.ramp_end }} + abs(delay) + 3 * abs(delay - early) + 50p
echo @@fine $&step $&settled
destroy all
{% endmacro %}

{% macro disable_fine(point, stop, step, vdd) %}
tran {{ point.ramp }} {{ stop }} 0 {{ step }}
{{ disable_edges(point, vdd) }}
let final = v({{ point.output }})[length(time) - 1]
echo @@result $&delay 0 $&final
destroy all
{% endmacro %}

{% macro charge(point, stop, vdd) %}
{{ sources(point) }}
tran {{ point.max_step }} {{ stop }} 0 {{ point.max_step }}
meas tran charge integ i({{ point.source | default("v" ~ point.pin) }}) from={{ point.charge_from }} to={{ point.tstop }}
let final = v({{ point.pin }})[length(time) - 1]
echo @@result $&charge 0 $&final
destroy all
{% endmacro %}
