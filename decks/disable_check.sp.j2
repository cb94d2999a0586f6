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
* Cell under test and its external load
XDUT {{ connections }} {{ cell_name }}
CLOAD out 0 {{ external }}

* Hold the output through a 0 V probe, whose current is the current out of the cell
VPROBE out held 0
VHOLD held 0 0

.control
set num_threads=1

* Keep only the probed nodes and the probe's current
save v(in) v(out) i(vprobe)

* Make every kept value before the first analysis, so that destroy all keeps it
{% for edge in edges -%}
let keep_held_{{ edge.name }} = 0
let keep_input_{{ edge.name }} = 0
let keep_before_{{ edge.name }} = 0
let keep_after_{{ edge.name }} = 0
let keep_delay_{{ edge.name }} = 0
let keep_points_{{ edge.name }} = 0
{% endfor %}
{%- for edge in edges %}
* Run the {{ edge.name }} edge, the output driven {{ edge.driven }} and held at {{ edge.held }} V
{%- for pin, level in edge.sides %}
alter vside_{{ pin }} dc = {{ level }}
{%- endfor %}
alter vhold dc = {{ edge.held }}
* Run two steps past the window, since ngspice refuses a find at the transient's very end
tran {{ step }} {{ finish }} 0 {{ step }}
let keep_points_{{ edge.name }} = length(time)

* Measure the input ramp, the held level and the probe's current before the edge
meas tran input_slew trig v(in) val={{ slew_low }} rise=1 targ v(in) val={{ slew_high }} rise=1
meas tran held_level find v(out) at={{ start }}
meas tran before find i(vprobe) at={{ start }}
let keep_input_{{ edge.name }} = input_slew
let keep_held_{{ edge.name }} = held_level
let keep_before_{{ edge.name }} = before

* Time the probe's current falling for good to its share of the current before the edge
let ratio = i(vprobe) / before
meas tran input_at when v(in)={{ input_mid }} rise=1
meas tran off_at when ratio={{ share }} fall=LAST
meas tran after find ratio at={{ stop }}
let keep_after_{{ edge.name }} = after
let keep_delay_{{ edge.name }} = off_at - input_at
destroy all
{% endfor %}
echo ROW slew={{ slew }} external={{ external }} step={{ step }} stop={{ stop }}{% for edge in edges %} input_{{ edge.name }}=$&keep_input_{{ edge.name }} held_{{ edge.name }}=$&keep_held_{{ edge.name }} before_{{ edge.name }}=$&keep_before_{{ edge.name }} after_{{ edge.name }}=$&keep_after_{{ edge.name }} delay_{{ edge.name }}=$&keep_delay_{{ edge.name }} points_{{ edge.name }}=$&keep_points_{{ edge.name }}{% endfor %}
.endc
.end
