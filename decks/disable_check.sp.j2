* wearpath disable check {{ cell_name }} {{ related_pin }} to {{ output }}, {{ flavour }}, {{ corner }}
.lib "{{ model_library }}" {{ process }}
.temp {{ temperature }}

{{ subcircuit }}
* Supply
VPWR vpwr 0 {{ vdd }}

* Enable input, one straight ramp from 0 to the supply
VIN in 0 pwl(0 0 {{ start }} 0 {{ ramp_end }} {{ vdd }})

* Side inputs, set per edge
{% for pin in side_pins -%}
VSIDE_{{ pin }} side_{{ pin }} 0 0
{% endfor %}
* Cell under test, its external load and the pull, set per edge
XDUT {{ connections }} {{ cell_name }}
CLOAD out 0 {{ external }}
RPULL out pull {{ resistance }}
VPULL pull 0 0

.control
set num_threads=1

* Keep only the probed nodes
save v(in) v(out)

* Make every kept value before the first analysis, so that destroy all keeps it
let target = 0
{% for edge in edges -%}
let keep_start_{{ edge.name }} = 0
let keep_end_{{ edge.name }} = 0
let keep_input_{{ edge.name }} = 0
let keep_delay_{{ edge.name }} = 0
let keep_points_{{ edge.name }} = 0
{% endfor %}
{%- for edge in edges %}
* Run the {{ edge.name }} edge, Z driven {{ edge.driven }} and pulled to {{ edge.pull_name }}
{%- for pin, level in edge.sides %}
alter vside_{{ pin }} dc = {{ level }}
{%- endfor %}
alter vpull dc = {{ edge.pull }}
* Run two steps past the window, since ngspice refuses a find at the transient's very end
tran {{ step }} {{ finish }} 0 {{ step }}
let keep_points_{{ edge.name }} = length(time)

* Measure the input ramp and Z's start and end
meas tran start_level find v(out) at={{ start }}
meas tran end_level find v(out) at={{ stop }}
meas tran input_slew trig v(in) val={{ slew_low }} rise=1 targ v(in) val={{ slew_high }} rise=1
let keep_start_{{ edge.name }} = start_level
let keep_end_{{ edge.name }} = end_level
let keep_input_{{ edge.name }} = input_slew

* Time Z leaving its start by a tenth of the swing
let target = start_level {{ edge.sign }} {{ leave }}
meas tran delay trig v(in) val={{ input_mid }} rise=1 targ v(out) val=$&target td={{ start }} {{ edge.direction }}=1
let keep_delay_{{ edge.name }} = delay
destroy all
{% endfor %}
echo ROW slew={{ slew }} external={{ external }} resistance={{ resistance }} step={{ step }} stop={{ stop }}{% for edge in edges %} input_{{ edge.name }}=$&keep_input_{{ edge.name }} start_{{ edge.name }}=$&keep_start_{{ edge.name }} end_{{ edge.name }}=$&keep_end_{{ edge.name }} delay_{{ edge.name }}=$&keep_delay_{{ edge.name }} points_{{ edge.name }}=$&keep_points_{{ edge.name }}{% endfor %}
.endc
.end
