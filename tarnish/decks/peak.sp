* tarnish peak deck: hot-carrier integrand over |Vgs| at each kind's reference |Vds|, monitor geometry
{{ models }}
.temp {{ temperature }}

{% for k in kinds %}
* {{ k.kind }} w={{ k.w | num }} l={{ k.l | num }} nf=1
X{{ k.label }} d_{{ k.label }} g_{{ k.label }} 0 0 {{ k.kind }} w={{ k.w | num }} l={{ k.l | num }} nf=1 mult=1 m=1
V{{ k.label }}_d d_{{ k.label }} 0 {{ k.vd | num }}
V{{ k.label }}_g g_{{ k.label }} 0 0
{% endfor %}

.control
* A wide page with no breaks keeps every sweep in one printed table of one row per point.
set nobreak
set width=200
set numdgt=12
save{% for k in kinds %} g_{{ k.label }} d_{{ k.label }} @{{ k.path }}[id] @{{ k.path }}[isub]{% endfor %}

{% for k in kinds %}

* {{ k.kind }}
dc V{{ k.label }}_g 0 {{ k.vg_stop | num }} {{ k.vg_step | num }}
let vgs_{{ k.label }} = v(g_{{ k.label }})
let vds_{{ k.label }} = v(d_{{ k.label }})
let ids_{{ k.label }} = @{{ k.path }}[id]
let isub_{{ k.label }} = @{{ k.path }}[isub]
print vgs_{{ k.label }} vds_{{ k.label }} ids_{{ k.label }} isub_{{ k.label }}
{% endfor %}
.endc
.end
