* {{ title }}: threshold voltage of {{ devices | length }} devices, {{ runs | length }} runs
.lib "{{ models }}" {{ section }}
.temp {{ temperature }}
.option klu

* gate sweep, |Vgs| of every device
vsweep sweep 0 0
{% for rail in rails %}
vrail_{{ rail.name }} rail_{{ rail.name }} 0 {{ rail.volts }}
egate_{{ rail.name }} gate_{{ rail.name }} rail_{{ rail.name }} sweep 0 -1
{% endfor %}

{% for device in devices %}
* {{ device.key }}: {{ device.label }}
vd_{{ device.key }} d_{{ device.key }} {{ device.source }} {{ device.drain_volts }}
{% if device.series %}
vs_{{ device.key }} {{ device.gate }} g_{{ device.key }} {{ device.series }}
x{{ device.key }} d_{{ device.key }} g_{{ device.key }} {{ device.source }} {{ device.source }} {{ device.model }} w={{ device.w }} l={{ device.l }} mult={{ device.mult }} m={{ device.mult }}
{% else %}
x{{ device.key }} d_{{ device.key }} {{ device.gate }} {{ device.source }} {{ device.source }} {{ device.model }} w={{ device.w }} l={{ device.l }} mult={{ device.mult }} m={{ device.mult }}
{% endif %}
{% endfor %}

.control
echo "* {{ title }}" > results.txt
{% for run in runs %}

* run {{ run.key }}
{% if run.seed is not none %}
setseed {{ run.seed }}
reset
{% endif %}
{% for offset in run.offsets %}
let delvto = @m.x{{ offset.key }}.m{{ offset.model }}[delvto]
alter @m.x{{ offset.key }}.m{{ offset.model }}[delvto] = $&delvto {{ offset.change }}
{% endfor %}
dc vsweep 0 {{ sweep }} {{ step }}
{% for device in devices %}
let id = abs(i(vd_{{ device.key }}))
meas dc vth_{{ device.key }} when id={{ device.current }}
{% endfor %}
echo "{{ run.key }}{% for device in devices %} $&vth_{{ device.key }}{% endfor %}" >> results.txt
destroy all
{% endfor %}
quit
.endc
.end
