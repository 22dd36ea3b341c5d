* tarnish geometry deck: {{ cell }}, every distinct device geometry at its kind's reference DC stress
{{ models }}
.temp {{ temperature }}

{% for g in geometries %}
* {{ g.kind }} w={{ g.w }} l={{ g.l }} nf={{ g.nf }}
X{{ g.label }} d_{{ g.label }} g_{{ g.label }} 0 0 {{ g.kind }} {{ g.params }} m=1
V{{ g.label }}_d d_{{ g.label }} 0 {{ g.vd | num }}
V{{ g.label }}_g g_{{ g.label }} 0 {{ g.vg | num }}
{% endfor %}

.control
op
{% for g in geometries %}
let ids_{{ g.label }} = abs(@{{ g.path }}[id])
let isub_{{ g.label }} = abs(@{{ g.path }}[isub])
let ig_{{ g.label }} = abs(@{{ g.path }}[igs]) + abs(@{{ g.path }}[igd]) + abs(@{{ g.path }}[igb]) + abs(@{{ g.path }}[igcs]) + abs(@{{ g.path }}[igcd])
print ids_{{ g.label }}
print isub_{{ g.label }}
print ig_{{ g.label }}
{% endfor %}
.endc
.end
