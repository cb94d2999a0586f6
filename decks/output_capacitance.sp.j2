* wearpath output capacitance deck {{ cell_name }} {{ output }}, {{ flavour }}, {{ corner }}
.lib "{{ model_library }}" {{ process }}
.temp {{ temperature }}

* Tighten the truncation error, as the arc decks do
.options trtol={{ truncation }}

{{ subcircuit }}
* Supplies
VPWR vpwr 0 {{ vdd }}
VGND vgnd 0 0

* Inputs, set per state so that the output is off
{% for pin in side_pins -%}
VSIDE_{{ pin }} side_{{ pin }} 0 0
{% endfor %}
* Output driven by its own ramp, whose charge over the swing is the capacitance
VOUT out 0 pwl(0 0 1 0)
XDUT {{ connections }} {{ cell_name }}

{#- One edge of the output ramp from its own operating point -#}
{% macro edge(name, low, high) %}
    alter @vout[pwl] = [ 0 {{ low }} $&rise_at {{ low }} $&ramp_end {{ high }} ]
    tran $&step $&finish 0 $&step
    meas tran charge integ i(vout) from=$&charge_from to=$&stop
    let keep_charge_{{ name }} = charge
    destroy all
{%- endmacro %}
.control
set num_threads=1

* Keep only the driven output
save v(out) i(vout)

* States and conditions
* compose makes a scalar of one value, which ngspice will not index, so each list ends in an unused 0.
{% for pin in side_pins -%}
compose state_{{ pin }} values {% for state in states %} {{ "%.6g"|format(state[pin] * vdd) }}{% endfor %} 0

{% endfor -%}
compose condition_n values {% for c in conditions %} {{ "%.6g"|format(c[1]) }}{% endfor %} 0

compose condition_p values {% for c in conditions %} {{ "%.6g"|format(c[2]) }}{% endfor %} 0

* Make every loop variable before the first analysis, so that destroy all keeps it
let state_count = {{ states|length }}
let condition_count = {{ conditions|length }}
let state = 0
let condition = 0
let level = 0
let shift_n = 0
let shift_p = 0
let rise_at = {{ start }}
let ramp = {{ ramp }}
let ramp_end = rise_at + ramp
let step = ramp / {{ ramp_steps }}
let stop = rise_at + {{ window_ramps }} * ramp
let finish = stop + 2 * step
let charge_from = rise_at / 2
let keep_charge_first = 0
let keep_charge_second = 0

while state < state_count
{%- for pin in side_pins %}
  let level = state_{{ pin }}[state]
  alter vside_{{ pin }} dc = $&level
{%- endfor %}
  let condition = 0
  while condition < condition_count

    * Shift every gate source of the condition
    let shift_n = condition_n[condition]
    let shift_p = condition_p[condition]
{%- for name in nmos_sources %}
    alter {{ name }} dc = $&shift_n
{%- endfor %}
{%- for name in pmos_sources %}
    alter {{ name }} dc = $&shift_p
{%- endfor %}
{{ edge("first", 0, vdd) }}
{{ edge("second", vdd, 0) }}
    echo ROW state=$&state condition=$&condition charge_first=$&keep_charge_first charge_second=$&keep_charge_second
    let condition = condition + 1
  end
  let state = state + 1
end
.endc
.end
