* {{ title }}
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
* The prepared netlist ties the ESD driver gates, so an ideal source on PAD runs.
* Gear, because the trapezoidal method stopped with "Timestep too small" on a source's branch
* at the start of some runs, or took ever smaller steps without end, at these tolerances.
* abstol is raised to 0.1 nA because at 1 pA the current through the held sources kept
* failing to converge while no node moved. gmin is lowered to 1e-15 S because at the default
* its leakage shortens the falling PAD to XRES_H_N delay by 3.3%; 1e-15 and 1e-18 agree.
* bypass skips the evaluation of a device whose terminal voltages have not moved since the last
* iteration; a pad's envelope turns it on where its step-error run shows no loss.
.option method={{ method }} trtol={{ trtol }} reltol={{ reltol }} abstol={{ abstol }} gmin={{ gmin }}{% if bypass %} bypass=1{% endif %}

Xdut {{ ports | nodes | join(" ") }} {{ cell }}

* supplies, straps and pins held by the when condition
{% for source in holds %}
V{{ source.pin | node }} {{ source.pin | node }} 0 dc {{ source.volts }}
{% endfor %}

* side pins, set per point
{% for source in sides %}
V{{ source.pin | node }} {{ source.pin | node }} 0 dc {{ source.volts }}
{% endfor %}

* related pin, straight ramp from an ideal source
Vrelated {{ related | node }} 0 pwl(0 {{ low }} 1e-9 {{ low }} 2e-9 {{ high }})
Cload {{ output | node }} 0 {{ first_load }}

.control
save v({{ related | node }}) v({{ output | node }})
{% for point in points %}

echo point {{ point.name }} slew {{ point.slew }} load {{ point.load }}
{% for source in point.sides %}
alter V{{ source.pin | node }} dc = {{ source.volts }}
{% endfor %}
alter Cload = {{ point.farads }}
{% for run in point.runs %}
alter @Vrelated[pwl] = [ 0 {{ run.v0 }} {{ run.t0 }} {{ run.v0 }} {{ run.t1 }} {{ run.v1 }} ]
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
{% if counts %}
rusage tranpoints traniter
{% endif %}
meas tran {{ run.delay }} trig v({{ related | node }}) val={{ run.input_mid }} {{ run.input_edge }}=1 targ v({{ output | node }}) val={{ run.output_mid }} {{ run.output_edge }}=1
meas tran {{ run.transition }} trig v({{ output | node }}) val={{ run.slew_from }} {{ run.output_edge }}=1 targ v({{ output | node }}) val={{ run.slew_to }} {{ run.output_edge }}=1
meas tran {{ run.input_slew }} trig v({{ related | node }}) val={{ run.input_from }} {{ run.input_edge }}=1 targ v({{ related | node }}) val={{ run.input_to }} {{ run.input_edge }}=1
let {{ run.start }} = v({{ output | node }})[0]
let {{ run.end }} = v({{ output | node }})[length(v({{ output | node }})) - 1]
print {{ run.delay }} {{ run.transition }} {{ run.input_slew }} {{ run.start }} {{ run.end }}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
