* {{ title }}
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
.option method={{ method }} trtol={{ trtol }} reltol={{ reltol }} abstol={{ abstol }} gmin={{ gmin }}

Xdut {{ ports | nodes | join(" ") }} {{ cell }}

* supplies, straps, when and side pins
{% for source in holds %}
V{{ source.pin | node }} {{ source.pin | node }} 0 dc {{ source.volts }}
{% endfor %}

* related pin, straight ramp from an ideal source
Vrelated {{ related | node }} 0 pwl(0 {{ run.v0 }} {{ run.t0 }} {{ run.v0 }} {{ run.t1 }} {{ run.v1 }})
Cload {{ output | node }} 0 {{ farads }}

.control
set numdgt=12
save v({{ related | node }}) v({{ output | node }})
{% if alters %}

* shifts: the kit's own delvto is read first, so the shift adds to it
{% for device in alters %}
let kd = {{ device.path }}[delvto]
alter {{ device.path }}[delvto] = kd + {{ device.delvto }}
alter {{ device.path }}[mulu0] = {{ device.mulu0 }}
let shift_delvto_{{ loop.index0 }} = {{ device.path }}[delvto] - kd
let shift_mulu0_{{ loop.index0 }} = {{ device.path }}[mulu0]
print shift_delvto_{{ loop.index0 }} shift_mulu0_{{ loop.index0 }}
{% endfor %}
{% endif %}

tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
meas tran {{ run.delay }} trig v({{ related | node }}) val={{ run.input_mid }} {{ run.input_edge }}=1 targ v({{ output | node }}) val={{ run.output_mid }} {{ run.output_edge }}=1
meas tran {{ run.transition }} trig v({{ output | node }}) val={{ run.slew_from }} {{ run.output_edge }}=1 targ v({{ output | node }}) val={{ run.slew_to }} {{ run.output_edge }}=1
meas tran {{ run.input_slew }} trig v({{ related | node }}) val={{ run.input_from }} {{ run.input_edge }}=1 targ v({{ related | node }}) val={{ run.input_to }} {{ run.input_edge }}=1
let {{ run.start }} = v({{ output | node }})[0]
let {{ run.end }} = v({{ output | node }})[length(v({{ output | node }})) - 1]
print {{ run.delay }} {{ run.transition }} {{ run.input_slew }} {{ run.start }} {{ run.end }}
.endc
.end
