* tarnish stress deck: {{ cell }}, use class {{ use_class }}
{{ models }}
{% if netlist %}.include {{ netlist }}
{% endif %}
.option method=gear trtol=1 reltol={{ reltol | num }}
.temp {{ temperature }}

* supplies, straps and static levels
{% for source in sources %}
V_{{ source.pin | node }} {{ source.pin | node }} 0 dc {{ source.volts | num }}
{% endfor %}

* use pattern
{% for drive in drives %}
V_{{ drive.pin | node }} {{ drive.pin | node }}_drive 0 dc {{ drive.idle | num }} pwl({% for t, v in drive.points %}{{ t | num }} {{ v | num }}{% if not loop.last %} {% endif %}{% endfor %})
R_{{ drive.pin | node }} {{ drive.pin | node }}_drive {{ drive.pin | node }} {{ drive.ohms | num }}
{% endfor %}

* loads
{% for load in loads %}
C_{{ load.pin | node }} {{ load.pin | node }} 0 {{ load.farads | num }}
{% endfor %}

{% for line in circuit %}
{{ line }}
{% endfor %}

{% for d in devices %}
.save @{{ d.path }}[id] @{{ d.path }}[isub] @{{ d.path }}[vgs] @{{ d.path }}[vds] @{{ d.path }}[vth]
{% endfor %}

.control
tran {{ step | num }} {{ stop | num }} {{ store | num }}
let points = length(time)
print points

* Equation 4 and 6 rates are written as Isub^m Ids^(1-m) with Ids = 0 guarded, because one zero Ids in
* a vector divide voids the whole let. The windows of equations 16 and 17 count the gate from the
* terminal that acts as source, so reverse conduction is judged the same way. Their weighted window
* time stops at the cycle, because the factor 8 of equation 16 stands for switching current.
{% for d in devices %}

* {{ d.name }}: {{ d.method }}
let t_vds = @{{ d.path }}[vds]
let vmax_{{ d.key }} = vecmax(abs(t_vds))
{% if d.integral %}
let t_ids = abs(@{{ d.path }}[id])
let t_isub = abs(@{{ d.path }}[isub])
let t_rate = t_isub^({{ d.exponent | num }}) * (t_ids + (t_ids eq 0))^({{ (1 - d.exponent) | num }}) * (t_ids gt 0) / {{ d.wh | num }}
meas tran age_{{ d.key }} integ t_rate from={{ start | num }} to={{ stop | num }}
{% else %}
let t_vgs = @{{ d.path }}[vgs] - (t_vds lt 0) * t_vds
let t_vth = @{{ d.path }}[vth]
{% if d.polarity == "n" %}
let t_window = (abs(t_vds) gt {{ drain_window | num }} * vmax_{{ d.key }}) and (t_vgs gt t_vth + {{ gate_overdrive | num }})
{% else %}
let t_window = (abs(t_vds) gt {{ drain_window | num }} * vmax_{{ d.key }}) and (t_vgs gt t_vth) and (t_vgs lt t_vth + {{ gate_span | num }})
{% endif %}
meas tran win_{{ d.key }} integ t_window from={{ start | num }} to={{ stop | num }}
let t_weighted = {{ d.weight | num }} * win_{{ d.key }}
let t_weighted = t_weighted - (t_weighted - {{ cycle | num }}) * (t_weighted gt {{ cycle | num }})
let t_vmax = vmax_{{ d.key }} + (vmax_{{ d.key }} eq 0)
let age_{{ d.key }} = {{ d.scale | num }} * t_weighted * exp(-{{ d.b | num }} / t_vmax)
print win_{{ d.key }}
{% endif %}
print age_{{ d.key }}
print vmax_{{ d.key }}
{% endfor %}
{% for state in idle %}

* idle state {{ state.name }}
{% for pin, volts in state.levels %}
alter @v_{{ pin | node | lower }}[dc] = {{ volts | num }}
{% endfor %}
op
{% for d in devices %}
let {{ state.tag }}_vds_{{ d.key }} = @{{ d.path }}[vds]
print {{ state.tag }}_vds_{{ d.key }}
{% if d.integral %}
let {{ state.tag }}_ids_{{ d.key }} = abs(@{{ d.path }}[id])
let {{ state.tag }}_isub_{{ d.key }} = abs(@{{ d.path }}[isub])
print {{ state.tag }}_ids_{{ d.key }}
print {{ state.tag }}_isub_{{ d.key }}
{% else %}
let {{ state.tag }}_vgs_{{ d.key }} = @{{ d.path }}[vgs]
let {{ state.tag }}_vth_{{ d.key }} = @{{ d.path }}[vth]
print {{ state.tag }}_vgs_{{ d.key }}
print {{ state.tag }}_vth_{{ d.key }}
{% endif %}
{% endfor %}
{% endfor %}
rusage all
.endc
.end
