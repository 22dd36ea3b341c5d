* {{ title }}
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
.option method={{ method }} trtol={{ trtol }} reltol={{ reltol }} gmin=1e-15

Xdut {{ nodes | join(" ") }} {{ cell }}

* supplies
{% for source in supplies %}
V{{ source.pin }} {{ source.pin }} 0 dc {{ source.volts }}
{% endfor %}

* signal pins through a series resistor, so that an open pin can be driven for its own run
{% for source in pins %}
V{{ source.pin }} {{ source.pin }}_drive 0 pwl(0 {{ source.volts }} 1e-9 {{ source.volts }} 2e-9 {{ source.volts }})
R{{ source.pin }} {{ source.pin }}_drive {{ source.pin }} {{ source.ohms }}
{% endfor %}

.control
{% for pin in measured %}

echo pin {{ pin.pin }}
{% if pin.open %}
alter R{{ pin.pin }} = {{ short }}
{% endif %}
{% for run in pin.runs %}
alter @V{{ pin.pin }}[pwl] = [ 0 {{ run.v0 }} {{ run.t0 }} {{ run.v0 }} {{ run.t1 }} {{ run.v1 }} ]
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
meas tran {{ run.tag }}_charge integ i(V{{ pin.pin }}) from={{ run.t0 }} to={{ run.tstop }}
let {{ run.tag }}_static_start = i(V{{ pin.pin }})[0]
let {{ run.tag }}_static_end = i(V{{ pin.pin }})[length(i(V{{ pin.pin }})) - 1]
let {{ run.tag }}_span = {{ run.span }}
print {{ run.tag }}_charge {{ run.tag }}_static_start {{ run.tag }}_static_end {{ run.tag }}_span
destroy all
{% endfor %}
alter @V{{ pin.pin }}[pwl] = [ 0 {{ pin.rest }} 1e-9 {{ pin.rest }} 2e-9 {{ pin.rest }} ]
{% if pin.open %}
alter R{{ pin.pin }} = {{ open }}
{% endif %}
{% endfor %}
.endc
.end
