{# commands of one path, sent through the pipe into the circuit of decks/paths.sp.j2: one transient, the delay, the
   arrival and slew of every stage output on the path, and every driven net just before the measured edge and at
   the end #}
{% macro transient(path, stop, step) %}
{% for port, wave in path.waves.items() %}
alter @v{{ port }}[pwl] = [ {{ wave }} ]
{% endfor %}
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran delay trig v({{ path.input }}) val={{ path.half }} td={{ path.edge_at }} {{ path.input_edge }}=1 targ v({{ path.output }}) val={{ path.half }} td={{ path.edge_at }} {{ path.output_edge }}=last
meas tran start when v({{ path.input }})={{ path.half }} td={{ path.edge_at }} {{ path.input_edge }}=1
{% for net, edge in path.stages %}
{% set first, last = (path.low, path.high) if edge == "rise" else (path.high, path.low) %}
meas tran arrival_{{ net }} when v({{ net }})={{ path.half }} td={{ path.edge_at }} {{ edge }}=last
meas tran slew_{{ net }} trig v({{ net }}) val={{ first }} td={{ path.edge_at }} {{ edge }}=last targ v({{ net }}) val={{ last }} td={{ path.edge_at }} {{ edge }}=last
let arrival_{{ net }} = arrival_{{ net }} - start
{% endfor %}
{% for net in path.nets %}
meas tran before_{{ net }} find v({{ net }}) at={{ path.edge_at }}
let after_{{ net }} = v({{ net }})[length(time) - 1]
{% endfor %}
echo @@path {{ path.key }} $&delay{% for net, _ in path.stages %} $&arrival_{{ net }} $&slew_{{ net }}{% endfor %}{% for net in path.nets %} $&before_{{ net }}{% endfor %}{% for net in path.nets %} $&after_{{ net }}{% endfor %}

destroy all
{% endmacro %}
