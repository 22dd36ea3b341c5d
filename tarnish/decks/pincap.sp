* {{ title }}
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
.option method={{ method }} trtol={{ trtol }} reltol={{ reltol }} gmin=1e-15

Xdut {{ ports | nodes | join(" ") }} {{ cell }}

* supplies
{% for source in supplies %}
V{{ source.pin | node }} {{ source.pin | node }} 0 dc {{ source.volts }}
{% endfor %}

* signal pins through a series resistor, so that an open pin can be driven for its own run
{% for source in pins %}
V{{ source.pin | node }} {{ source.pin | node }}_drive 0 pwl(0 {{ source.volts }} 1e-9 {{ source.volts }} 2e-9 {{ source.volts }})
R{{ source.pin | node }} {{ source.pin | node }}_drive {{ source.pin | node }} {{ source.ohms }}
{% endfor %}

.control
{% for pin in measured %}

echo pin {{ pin.pin | node }}
{% if pin.open %}
alter R{{ pin.pin | node }} = {{ short }}
{% endif %}
{% for run in pin.runs %}
alter @V{{ pin.pin | node }}[pwl] = [ 0 {{ run.v0 }} {{ run.t0 }} {{ run.v0 }} {{ run.t1 }} {{ run.v1 }} ]
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
meas tran {{ run.tag }}_charge integ i(V{{ pin.pin | node }}) from={{ run.t0 }} to={{ run.tstop }}
let {{ run.tag }}_static_start = i(V{{ pin.pin | node }})[0]
let {{ run.tag }}_static_end = i(V{{ pin.pin | node }})[length(i(V{{ pin.pin | node }})) - 1]
let {{ run.tag }}_span = {{ run.span }}
print {{ run.tag }}_charge {{ run.tag }}_static_start {{ run.tag }}_static_end {{ run.tag }}_span
destroy all
{% endfor %}
alter @V{{ pin.pin | node }}[pwl] = [ 0 {{ pin.rest }} 1e-9 {{ pin.rest }} 2e-9 {{ pin.rest }} ]
{% if pin.open %}
alter R{{ pin.pin | node }} = {{ open }}
{% endif %}
{% endfor %}
.endc
.end
