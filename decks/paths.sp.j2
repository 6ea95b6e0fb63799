* {{ title }}
{{ header }}
.option method=gear reltol=1e-3 trtol=0.15 itl1=1000 noinit
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}

* supplies, wells tied to the rails
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{ vdd }}
vvpwr vpwr 0 {{ vdd }}

{% for stage in stages %}
x{{ stage.instance }} {{ stage.nodes | join(" ") }} {{ stage.cell }}
{% endfor %}

{% for port in inputs %}
v{{ port }} {{ port }} 0 pwl(0 0 1 0)
{% endfor %}
cload {{ output }} 0 {{ load }}
{% for net in held %}

* {{ net }} held at a rail through a switch until just before the measured edge
shold_{{ net }} {{ net }} hold_{{ net }} switch_{{ net }} 0 hold
vhold_{{ net }} hold_{{ net }} 0 pwl(0 0 1 0)
vswitch_{{ net }} switch_{{ net }} 0 pwl(0 0 1 0)
{% endfor %}
{% if held %}
.model hold sw vt={{ vdd / 2 }} vh=0.1 ron=1 roff={{ open_ohm }}
{% endif %}
.end
