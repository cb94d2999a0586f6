* wearpath disable deck {{ cell_name }} {{ related_pin }} to {{ output }}, {{ flavour }}, {{ corner }}
.lib "{{ model_library }}" {{ process }}
.temp {{ temperature }}

* Tighten the truncation error, as the arc decks do
.options trtol={{ truncation }}

{{ subcircuit }}
* Supplies
VPWR vpwr 0 {{ vdd }}
VGND vgnd 0 0

* Driven input, rising in both edges
VIN in 0 pwl(0 0 1 0)

* Side inputs, set per edge
{% for pin in side_pins -%}
VSIDE_{{ pin }} side_{{ pin }} 0 0
{% endfor %}
* Cell under test, its load and the stiff source that holds the output near its driven level
XDUT {{ connections }} {{ cell_name }}
CLOAD out 0 1f
VHOLD out 0 0

{#- One edge from its own operating point. The output is held a set share of the swing away
    from the level that it is driven to, so the driving stack carries a current into the
    source until the edge turns it off. The delay ends where that current falls for good to
    a share of its value before the edge, the last such fall in the window. -#}
{% macro edge(name, sides, held) %}
    * Set the {{ name }} edge's side inputs and held level
{%- for pin, level in sides %}
    alter vside_{{ pin }} dc = {{ level }}
{%- endfor %}
    alter vhold dc = {{ held }}
    alter @vin[pwl] = [ 0 0 $&rise_at 0 $&ramp_end {{ vdd }} ]

    * Run the edge and take the current into the output
    tran $&step $&finish 0 $&step
    echo WINDOW edge={{ name }} stop=$&stop
    let keep_points_{{ name }} = length(time)
    meas tran input_slew trig v(in) val={{ slew_low }} rise=1 targ v(in) val={{ slew_high }} rise=1
    let into = -i(vhold)
    meas tran before find into at=$&rise_at
    let share = into / before
    meas tran input_at when v(in)={{ input_mid }} rise=1
    meas tran off_at when share={{ current_share }} fall=LAST
    meas tran after find share at=$&stop
    let keep_input_{{ name }} = input_slew
    let keep_before_{{ name }} = before
    let keep_after_{{ name }} = after
    let keep_delay_{{ name }} = off_at - input_at
{%- if charge %}
    if charge_here gt 0.5
      meas tran charge integ i(vin) from=$&charge_from to=$&stop
      let keep_charge_{{ name }} = charge
    end
{%- endif %}
    destroy all
{%- endmacro %}
{%- set row = "ROW state=$&state condition=$&condition point=$&point slew=$&slew load=$&load step_first=$&step step_second=$&step stop_first=$&stop stop_second=$&stop points_first=$&keep_points_first points_second=$&keep_points_second input_first=$&keep_input_first input_second=$&keep_input_second before_first=$&keep_before_first before_second=$&keep_before_second after_first=$&keep_after_first after_second=$&keep_after_second delay_first=$&keep_delay_first delay_second=$&keep_delay_second" %}
.control
set num_threads=1

* Keep only the probed nodes and currents
save v(in) i(vin) i(vhold)

* Points with their condition and charge flag
* compose makes a scalar of one value, which ngspice will not index, so each list ends in an unused 0.
compose point_slew values {% for p in points %} {{ "%.6g"|format(p[0] * 1e-9) }}{% endfor %} 0

compose point_load values {% for p in points %} {{ "%.6g"|format(p[1] * 1e-12) }}{% endfor %} 0

compose point_condition values {% for p in points %} {{ p[2] }}{% endfor %} 0

compose point_charge values {% for p in points %} {{ p[3] }}{% endfor %} 0

compose condition_n values {% for c in conditions %} {{ "%.6g"|format(c[1]) }}{% endfor %} 0

compose condition_p values {% for c in conditions %} {{ "%.6g"|format(c[2]) }}{% endfor %} 0

* Make every loop variable before the first analysis, so that destroy all keeps it
let point_count = {{ points|length }}
let state = 0
let condition = -1
let point = 0
let level = 0
let shift_n = 0
let shift_p = 0
let slew = 0
let load = 0
let external = 0
let ramp = 0
let ramp_end = 0
let step = 0
let rise_at = {{ start }}
let stop = 0
let finish = 0
let charge_from = 0
let charge_here = 0
{% for name in ("first", "second") -%}
let keep_points_{{ name }} = 0
let keep_input_{{ name }} = 0
let keep_before_{{ name }} = 0
let keep_after_{{ name }} = 0
let keep_delay_{{ name }} = 0
let keep_charge_{{ name }} = 0
{% endfor %}
while point < point_count

  * Shift every gate source of the point's condition on top of the netlist's own shift
  if point_condition[point] ne condition
    let condition = point_condition[point]
    let shift_n = condition_n[condition]
    let shift_p = condition_p[condition]
{%- for name, written in nmos_sources %}
{%- if written == "0" %}
    alter {{ name }} dc = $&shift_n
{%- else %}
    let level = shift_n + {{ written }}
    alter {{ name }} dc = $&level
{%- endif %}
{%- endfor %}
{%- for name, written in pmos_sources %}
{%- if written == "0" %}
    alter {{ name }} dc = $&shift_p
{%- else %}
    let level = shift_p + {{ written }}
    alter {{ name }} dc = $&level
{%- endif %}
{%- endfor %}
  end

  * Set the load, the ramp, the step and the window
  let slew = point_slew[point]
  let load = point_load[point]
  let charge_here = point_charge[point]
  let external = load - {{ load_offset }}
  alter cload = $&external
  let ramp = slew / {{ "%.6g"|format(slew_span) }}
  let ramp_end = rise_at + ramp
  let step = ramp / {{ ramp_steps }}
  let stop = rise_at + 2 * ramp + {{ tail }}
  let finish = stop + 2 * step
  let charge_from = rise_at / 2
{{ edge("first", edge_levels.first.sides, held.first) }}
{{ edge("second", edge_levels.second.sides, held.second) }}

  * Print the point
{%- if charge %}
  if charge_here gt 0.5
    echo {{ row }} charge_first=$&keep_charge_first charge_second=$&keep_charge_second
  else
    echo {{ row }}
  end
{%- else %}
  echo {{ row }}
{%- endif %}
  let point = point + 1
end
.endc
.end
