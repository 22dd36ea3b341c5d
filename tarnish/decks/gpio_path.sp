* {{ cell }} timed path, {{ flop }} CLK to PAD at {{ corner }}
{{ models }}
.include "{{ hd_spice }}"
.include "{{ netlist }}"
.temp {{ temp }}
* with these options and a 2 ns step limit, both delays at tt came within 0.08% of a fixed 5 ps step
.option method=gear trtol=1 reltol=3e-4 gmin=1e-15

* supplies, straps and mode pins
{% for node, volts in sources %}
V{{ node }} {{ node }} 0 {{ volts }}
{% endfor %}

* clock, data and the core cells on VCCD
Vclk clk 0 PWL({{ clock }})
Vdata data 0 PWL({{ data }})
{{ flop_line }}
{{ buffer_line }}

Xpad {{ nodes | join(" ") }} {{ cell }}
Cload PAD 0 {{ load }}p

.control
tran {{ step }}n {{ stop }}n 0 {{ max_step }}n
{% for name, how in measures.items() %}
meas tran m_{{ name }} {{ how }}
{% endfor %}
{% for name in measures %}
let {{ name }} = m_{{ name }}
print {{ name }}
{% endfor %}
.endc
.end
