* {{ cell }} {{ arc }} at {{ corner }}, driven at {{ output }} off the grid
{{ models }}
.include "{{ netlist }}"
.temp {{ temp }}
* The step is left to the truncation error at reltol 1e-4, bounded by a share of each window.
.option method=gear reltol=1e-4 gmin=1e-15

X1 {{ ports | nodes | join(" ") }} {{ cell }}

* supplies, straps, when pins and the side pins at their slowest state
{%- for pin_name, volts in held.items() %}
V{{ pin_name | node }} {{ pin_name | node }} 0 {{ volts }}
{%- endfor %}

* related pin and the load outside the pad (the table's index less the stated PAD capacitance)
Vdrive {{ related | node }} 0 pwl(0 {{ runs[0].v0 }} 1 {{ runs[0].v0 }})
Cext {{ output | node }} 0 {{ runs[0].farads }}

.control
save v({{ related | node }}) v({{ output | node }})
{%- for run in runs %}

echo run {{ run.tag }} slew {{ "%.6g" | format(run.slew) }} load {{ "%.6g" | format(run.load) }}
alter Cext = {{ run.farads }}
alter @Vdrive[pwl] = [ 0 {{ run.v0 }} {{ run.t0 }} {{ run.v0 }} {{ run.t1 }} {{ run.v1 }} ]
tran {{ run.step }} {{ run.stop }} 0 {{ run.step }}
meas tran m_{{ run.tag }}_in_mid when v({{ related | node }})={{ run.in_mid }} {{ run.in_edge }}=1
meas tran m_{{ run.tag }}_in_begin when v({{ related | node }})={{ run.in_begin }} {{ run.in_edge }}=1
meas tran m_{{ run.tag }}_in_end when v({{ related | node }})={{ run.in_end }} {{ run.in_edge }}=1
* the last crossing of each output level, so a glitch at the input edge is not timed
meas tran m_{{ run.tag }}_out_mid when v({{ output | node }})={{ run.out_mid }} {{ run.out_edge }}=last
meas tran m_{{ run.tag }}_out_begin when v({{ output | node }})={{ run.out_begin }} {{ run.out_edge }}=last
meas tran m_{{ run.tag }}_out_end when v({{ output | node }})={{ run.out_end }} {{ run.out_edge }}=last
let {{ run.tag }}_delay = m_{{ run.tag }}_out_mid - m_{{ run.tag }}_in_mid
let {{ run.tag }}_transition = m_{{ run.tag }}_out_end - m_{{ run.tag }}_out_begin
let {{ run.tag }}_input = m_{{ run.tag }}_in_end - m_{{ run.tag }}_in_begin
let {{ run.tag }}_first = v({{ output | node }})[0]
let {{ run.tag }}_last = v({{ output | node }})[length(v({{ output | node }})) - 1]
print {{ run.tag }}_delay {{ run.tag }}_transition {{ run.tag }}_input {{ run.tag }}_first {{ run.tag }}_last
destroy all
{%- endfor %}
.endc
.end
