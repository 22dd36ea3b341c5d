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

* held pins
{% for source in held %}
V{{ source.pin | node }} {{ source.pin | node }}_drive 0 dc {{ source.volts }}
R{{ source.pin | node }} {{ source.pin | node }}_drive {{ source.pin | node }} {{ short }}
{% endfor %}

* the pad, driven through the same series resistor as the held pins
Vpad pad_drive 0 dc {{ low }} ac 1 pwl(0 {{ low }} 1e-9 {{ low }} 2e-9 {{ low }})
Rpad pad_drive {{ pad | node }} {{ short }}

.control
set num_threads=1

* Both edges, full swing and the band inside it. They run first, from the session's own initial
* point as in pincap.sp: run after the operating points, the fall edge of gpiov2's extracted netlist
* had not finished after nine minutes, against 17 s here.
{% for run in runs %}
alter @Vpad[dc] = {{ run.v0 }}
alter @Vpad[pwl] = [ 0 {{ run.v0 }} {{ run.t0 }} {{ run.v0 }} {{ run.t1 }} {{ run.v1 }} ]
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
rusage tranpoints traniter
meas tran {{ run.tag }}_charge integ i(Vpad) from={{ run.t0 }} to={{ run.tstop }}
let {{ run.tag }}_static_start = i(Vpad)[0]
let {{ run.tag }}_static_end = i(Vpad)[length(i(Vpad)) - 1]
let {{ run.tag }}_span = {{ run.span }}
meas tran band_start when v({{ pad | node }})={{ run.band_from }} {{ run.sense }}=1
meas tran band_end when v({{ pad | node }})={{ run.band_to }} {{ run.sense }}=1
meas tran band_charge integ i(Vpad) from=$&band_start to=$&band_end
let {{ run.tag }}_band_start = band_start
let {{ run.tag }}_band_end = band_end
let {{ run.tag }}_band_charge = band_charge
print {{ run.tag }}_charge {{ run.tag }}_static_start {{ run.tag }}_static_end {{ run.tag }}_span
print {{ run.tag }}_band_start {{ run.tag }}_band_end {{ run.tag }}_band_charge
destroy all
{% endfor %}

* operating points
{% for point in points %}
alter @Vpad[dc] = {{ point.volts }}
op
let {{ point.tag }}_volts = v({{ pad | node }})
let {{ point.tag }}_current = i(Vpad)
print {{ point.tag }}_volts {{ point.tag }}_current
destroy all
{% endfor %}

* small signal at each bias
{% for point in points if point.ac %}
alter @Vpad[dc] = {{ point.volts }}
ac dec 1 {{ low_frequency }} {{ high_frequency }}
let {{ point.tag }}_low_hz = real(frequency[0])
let {{ point.tag }}_high_hz = real(frequency[1])
let {{ point.tag }}_low = -imag(i(Vpad)[0]) / (2 * pi * {{ point.tag }}_low_hz)
let {{ point.tag }}_high = -imag(i(Vpad)[1]) / (2 * pi * {{ point.tag }}_high_hz)
print {{ point.tag }}_low_hz {{ point.tag }}_high_hz {{ point.tag }}_low {{ point.tag }}_high
destroy all
{% endfor %}
.endc
.end
