* {{ cell }} at {{ corner }}: delay, slew and pin charge, one point at a time through ngspice's pipe mode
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
.end
