* {{ cell }} at {{ corner }}: delay, slew and pin charge, {{ points | length }} points
{{ header }}
.option method=gear reltol=1e-3 trtol=0.15 itl1=1000 noinit
.include "{{ netlist }}"

xdut {{ ports | join(" ") }} {{ cell }}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{ vdd }}
vvpwr vpwr 0 {{ vdd }}
{% for pin in inputs %}
v{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
{% for pin in outputs %}
cload_{{ pin }} {{ pin }} 0 1f
{% endfor %}
{% for pin in held %}
rhold_{{ pin }} {{ pin }} hold_{{ pin }} {{ open_ohm }}
shold_{{ pin }} {{ pin }} hold_{{ pin }} switch_{{ pin }} 0 hold
vhold_{{ pin }} hold_{{ pin }} 0 pwl(0 0 1 0)
vswitch_{{ pin }} switch_{{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
{% if held %}
.model hold sw vt={{ vdd / 2 }} vh=0.1 ron=1 roff={{ open_ohm }}
{% endif %}

.control
echo "* {{ cell }} {{ corner }}" > results.txt
{% for point in points %}

* {{ point.label }}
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
{% if point.kind == "disable" %}
tran {{ point.tstop / 400 }} {{ point.tstop }} 0 {{ point.ramp / 20 }}
meas tran delay trig v({{ point.pin }}) val={{ vdd / 2 }} {{ point.input_edge }}=1 targ v({{ point.output }}) val={{ point.threshold }} {{ point.output_edge }}=1
let final = v({{ point.output }})[length(time) - 1]
echo "{{ point.key }} $&delay 0 $&final" >> results.txt
{% elif point.kind == "arc" %}
tran {{ point.tstop / 200 }} {{ point.tstop }}
meas tran delay trig v({{ point.pin }}) val={{ vdd / 2 }} {{ point.input_edge }}=1{% if point.trigger_after %} td={{ point.trigger_after }}{% endif %} targ v({{ point.output }}) val={{ vdd / 2 }} {{ point.output_edge }}=last
meas tran slew trig v({{ point.output }}) val={{ point.slew_from }} {{ point.output_edge }}=last targ v({{ point.output }}) val={{ point.slew_to }} {{ point.output_edge }}=last
let step = min({{ point.ramp }}, abs(slew)) / 40
let settled = {{ point.ramp_end }} + abs(delay) + 3 * abs(slew) + 50p
set step = $&step
set settled = $&settled
destroy all
tran {{ point.ramp }} $settled 0 $step
meas tran delay trig v({{ point.pin }}) val={{ vdd / 2 }} {{ point.input_edge }}=1{% if point.trigger_after %} td={{ point.trigger_after }}{% endif %} targ v({{ point.output }}) val={{ vdd / 2 }} {{ point.output_edge }}=last
meas tran slew trig v({{ point.output }}) val={{ point.slew_from }} {{ point.output_edge }}=last targ v({{ point.output }}) val={{ point.slew_to }} {{ point.output_edge }}=last
let final = v({{ point.output }})[length(time) - 1]
echo "{{ point.key }} $&delay $&slew $&final" >> results.txt
{% if point.start_at is not none %}
meas tran start find v({{ point.output }}) at={{ point.start_at }}
echo "{{ point.key }}_start $&start 0 0" >> results.txt
{% endif %}
{% else %}
tran {{ point.ramp / 20 }} {{ point.tstop }} 0 {{ point.ramp / 20 }}
meas tran charge integ i({{ point.source | default("v" ~ point.pin) }}) from={{ point.charge_from }} to={{ point.tstop }}
let final = v({{ point.pin }})[length(time) - 1]
echo "{{ point.key }} $&charge 0 $&final" >> results.txt
{% endif %}
destroy all
{% endfor %}
quit
.endc
.end
