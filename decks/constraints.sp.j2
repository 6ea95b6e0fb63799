* {{ cell }} at {{ corner }}: {{ pin }} {{ timing_type }} {{ edge }} in {{ states }} side states
{{ header }}
.option method=gear reltol=1e-3 trtol=0.15 itl1=1000 noinit
.include "{{ netlist }}"

* the transients are sent through ngspice's pipe mode, one search step at a time
xdut {{ ports | join(" ") }} {{ cell }}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{ vdd }}
vvpwr vpwr 0 {{ vdd }}
{% for pin in inputs %}
v{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
{% for pin, load in loads.items() %}
cload_{{ pin }} {{ pin }} 0 {{ load }}
{% endfor %}
.end
