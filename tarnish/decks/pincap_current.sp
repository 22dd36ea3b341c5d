* {{ cell }} {{ pin }} capacitance by constant current, {{ corner }}
{{ models }}
.include "{{ netlist }}"
.temp {{ temp }}
.option method=gear reltol=1e-4 gmin=1e-15
{% for pin_name, volts in fixed.items() %}
V{{ pin_name | node }} {{ pin_name | node }} 0 {{ volts }}
{%- endfor %}
* a switch holds the starting level and opens as the current starts, so leakage moves no start
Vstart start 0 {{ start }}
Vhold hold 0 pwl(0 1 {{ t0 }} 1 {{ t1 }} 0)
Shold {{ pin | node }} start hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e15
Ipush 0 {{ pin | node }} pwl(0 0 {{ t0 }} 0 {{ t1 }} {{ current }})
X1 {{ ports | nodes | join(" ") }} {{ cell }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran t_low when v({{ pin | node }})={{ low }} {{ sense }}=1
meas tran t_high when v({{ pin | node }})={{ high }} {{ sense }}=1
let span = abs(t_high - t_low)
print span
.endc
.end
