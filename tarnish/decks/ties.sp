* {{ cell }} tie outputs at every legal input state, {{ corner }}
{{ models }}
.include "{{ netlist }}"
.temp {{ temp }}
{% for pin, volts in fixed.items() %}
V{{ pin }} {{ pin }} 0 {{ volts }}
{%- endfor %}
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 0
{%- endfor %}
X1 {{ ports | join(" ") }} {{ cell }}

.control
{% for state in states %}
{%- for pin in inputs %}
alter V{{ pin }} dc = {{ state[pin] }}
{%- endfor %}
op
{%- for out in outputs %}
let {{ out | lower }}_{{ loop.index0 }}_s{{ state["index"] }} = v({{ out }})
print {{ out | lower }}_{{ loop.index0 }}_s{{ state["index"] }}
{%- endfor %}
{% endfor %}
.endc
.end
