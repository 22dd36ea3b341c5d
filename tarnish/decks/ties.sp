* {{ cell }} tie outputs at every legal input state, {{ corner }}
{{ models }}
.include "{{ netlist }}"
.temp {{ temp }}
{% for pin, volts in fixed.items() %}
V{{ pin | node }} {{ pin | node }} 0 {{ volts }}
{%- endfor %}
{% for pin in inputs %}
V{{ pin | node }} {{ pin | node }} 0 0
{%- endfor %}
X1 {{ ports | nodes | join(" ") }} {{ cell }}

.control
{% for state in states %}
{%- for pin in inputs %}
alter V{{ pin | node }} dc = {{ state[pin] }}
{%- endfor %}
op
{%- for out in outputs %}
let {{ out | node | lower }}_{{ loop.index0 }}_s{{ state["index"] }} = v({{ out | node }})
print {{ out | node | lower }}_{{ loop.index0 }}_s{{ state["index"] }}
{%- endfor %}
{% endfor %}
.endc
.end
