{# commands of one path, sent through the pipe into the circuit of decks/paths.sp.j2: one transient, its delay, and
   every stage output just before the measured edge and at the end #}
{% macro transient(path, stop, step) %}
{% for port, wave in path.waves.items() %}
alter @v{{ port }}[pwl] = [ {{ wave }} ]
{% endfor %}
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran delay trig v({{ path.input }}) val={{ path.half }} td={{ path.edge_at }} {{ path.input_edge }}=1 targ v({{ path.output }}) val={{ path.half }} td={{ path.edge_at }} {{ path.output_edge }}=last
{% for net in path.nets %}
meas tran before_{{ net }} find v({{ net }}) at={{ path.edge_at }}
let after_{{ net }} = v({{ net }})[length(time) - 1]
{% endfor %}
echo @@path {{ path.key }} $&delay{% for net in path.nets %} $&before_{{ net }}{% endfor %}{% for net in path.nets %} $&after_{{ net }}{% endfor %}

destroy all
{% endmacro %}
