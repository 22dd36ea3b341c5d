* {{ cell }} {{ pin }} capacitance by constant current, {{ corner }}
{{ models }}
.include "{{ netlist }}"
.temp {{ temp }}
.option method=gear reltol=1e-4 gmin=1e-15
{% for pin_name, volts in fixed.items() %}
V{{ pin_name }} {{ pin_name }} 0 {{ volts }}
{%- endfor %}
* a 1 Gohm hold sets the starting level and draws under 4 nA at full swing
Rhold {{ pin }} start 1e9
Vstart start 0 {{ start }}
Ipush 0 {{ pin }} pwl(0 0 {{ t0 }} 0 {{ t1 }} {{ current }})
X1 {{ ports | join(" ") }} {{ cell }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran t_low when v({{ pin }})={{ low }} {{ sense }}=1
meas tran t_high when v({{ pin }})={{ high }} {{ sense }}=1
let span = abs(t_high - t_low)
print span
.endc
.end
