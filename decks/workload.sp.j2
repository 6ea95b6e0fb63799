* workload transient of {{ cell }}, {{ cycles }} clock cycles
{{ header }}
.include {{ netlist }}

* supplies
{% for name, volts in supplies -%}
Vsupply_{{ name }} {{ name }} 0 {{ volts }}
{% endfor %}
* inputs, one ramp at the start of every cycle that changes the pin
{% for name, points in inputs -%}
Vinput_{{ name }} {{ name }} 0 PWL(
{%- for time, volts in points %}
+ {{ time }} {{ volts }}
{%- endfor %}
+ )
{% endfor %}
{%- if tied %}
* inputs tied to a rail
{% for name, volts in tied -%}
Vtied_{{ name }} {{ name }} 0 {{ volts }}
{% endfor %}
{%- endif %}
{%- if clock %}
* clock, falling at the start of every cycle and rising in the middle
Vclock_{{ clock[0] }} {{ clock[0] }} 0 PWL(
{%- for time, volts in clock[1] %}
+ {{ time }} {{ volts }}
{%- endfor %}
+ )
{% endif %}
* output loads
{% for name, farads in loads -%}
Cload_{{ name }} {{ name }} 0 {{ farads }}
{% endfor %}
Xdut {{ ports | join(' ') }} {{ cell }}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata {{ waveforms }} {{ vectors | join(' ') }}
.endc
.end
