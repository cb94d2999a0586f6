* wearpath arc deck {{ cell_name }} {{ related_pin }} to {{ output }}, {{ flavour }}, {{ corner }}
.lib "{{ model_library }}" {{ process }}
.temp {{ temperature }}

{{ subcircuit }}
* Supplies
VPWR vpwr 0 {{ vdd }}
VGND vgnd 0 0

* Driven input, one edge a transient
VIN in 0 pulse(0 {{ vdd }} {{ start }} 10p 10p 100p 1)

* Side inputs, set per state
{% for pin in side_pins -%}
VSIDE_{{ pin }} side_{{ pin }} 0 0
{% endfor %}
* Cell under test and its load
XDUT {{ connections }} {{ cell_name }}
CLOAD out 0 1f

{#- One edge from its own operating point. A failed meas leaves its keep_ vector
    stale, but the failure line then rejects the whole deck in the parser. -#}
{% macro edge(name, low, high, sense) %}
        * Drive the {{ name }} edge from its own operating point
        alter @vin[pulse] = [ {{ low }} {{ high }} $&rise_at $&ramp $&ramp 1 2 ]
        tran $&step $&finish 0 $&step
        meas tran start_level find v(out) at=$&rise_at
        meas tran end_level find v(out) at=$&stop
        let keep_start_{{ name }} = start_level
        let keep_end_{{ name }} = end_level
        let settled_{{ name }} = 1
        if abs(end_level - start_level) lt {{ settled }}
          let settled_{{ name }} = 0
        end
        if settled_{{ name }} gt 0.5
{%- if sense == "rise" %}
          meas tran input_slew trig v(in) val={{ slew_low }} rise=1 targ v(in) val={{ slew_high }} rise=1
{%- else %}
          meas tran input_slew trig v(in) val={{ slew_high }} fall=1 targ v(in) val={{ slew_low }} fall=1
{%- endif %}
          meas tran delay trig v(in) val={{ input_mid }} {{ sense }}=1 targ v(out) val={{ output_mid }} td=$&rise_at cross=1
          meas tran transition trig v(out) val={{ slew_low }} td=$&rise_at cross=1 targ v(out) val={{ slew_high }} td=$&rise_at cross=1
          let keep_input_{{ name }} = input_slew
          let keep_delay_{{ name }} = delay
          let keep_transition_{{ name }} = transition
{%- if charge %}
          meas tran charge integ i(vin) from=$&charge_from to=$&stop
          let keep_charge_{{ name }} = charge
{%- endif %}
        end
        destroy all
{%- endmacro %}
.control
set num_threads=1

* Keep only the probed nodes
save v(in) v(out) i(vin)

* Points, states and conditions
* compose makes a scalar of one value, which ngspice will not index, so each list ends in an unused 0.
compose point_slew values {% for p in points %} {{ "%.6g"|format(p[0] * 1e-9) }}{% endfor %} 0

compose point_load values {% for p in points %} {{ "%.6g"|format(p[1] * 1e-12) }}{% endfor %} 0

compose point_neighbour values {% for p in points %} {{ p[2] }}{% endfor %} 0

{% for pin in side_pins -%}
compose state_{{ pin }} values {% for state in states %} {{ "%.6g"|format(state[pin] * vdd) }}{% endfor %} 0

{% endfor -%}
compose condition_n values {% for c in conditions %} {{ "%.6g"|format(c[1]) }}{% endfor %} 0

compose condition_p values {% for c in conditions %} {{ "%.6g"|format(c[2]) }}{% endfor %} 0

* Make every loop variable before the first analysis, so that destroy all keeps it
let point_count = {{ points|length }}
let state_count = {{ states|length }}
let condition_count = {{ conditions|length }}
let fastest = vector(point_count)
let slowest = vector(point_count)
let state = 0
let condition = 0
let point = 0
let tries = 0
let again = 0
let level = 0
let shift_n = 0
let shift_p = 0
let slew = 0
let load = 0
let ramp = 0
let neighbour = 0
let near_fast = 0
let near_slow = 0
let step = 0
let hold = 0
let rise_at = 0
let stop = 0
let finish = 0
let charge_from = 0
let keep_start_first = 0
let keep_end_first = 0
let keep_input_first = 0
let keep_delay_first = 0
let keep_transition_first = 0
let keep_charge_first = 0
let settled_first = 0
let keep_start_second = 0
let keep_end_second = 0
let keep_input_second = 0
let keep_delay_second = 0
let keep_transition_second = 0
let keep_charge_second = 0
let settled_second = 0
let own_fast = 0
let own_slow = 0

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

    let point = 0
    while point < point_count
      let slew = point_slew[point]
      let load = point_load[point]
      let ramp = slew / {{ "%.6g"|format(slew_span) }}
      alter cload = $&load

      * Take the neighbour's output transitions, or the first guess for the first point
      let neighbour = point_neighbour[point]
{%- if initial_transition %}
      let near_fast = {{ "%.6g"|format(initial_transition * 1e-9) }}
      let near_slow = {{ "%.6g"|format(initial_transition * 1e-9) }}
{%- else %}
      let near_fast = slew
      let near_slow = slew
{%- endif %}
      if neighbour ge 0
        let near_fast = fastest[neighbour]
        let near_slow = slowest[neighbour]
      end

      let tries = 0
      let again = 1
      while again > 0.5
        let tries = tries + 1
        let step = near_fast
        if slew lt step
          let step = slew
        end
        let step = step / {{ step_divisor }}
{%- if fixed_step %}
        let step = {{ "%.6g"|format(fixed_step) }}
{%- endif %}
        let hold = {{ window_transitions }} * near_slow
        let rise_at = {{ start }}
        let stop = rise_at + ramp + hold
        let finish = stop + 2 * step
        let charge_from = rise_at / 2
{{ edge("first", 0, vdd, "rise") }}
{{ edge("second", vdd, 0, "fall") }}
        * Widen the window where an edge has not settled
        let again = 0
        if settled_first * settled_second lt 0.5
          let near_slow = 4 * near_slow
          let again = 1
        end
        if tries ge {{ max_tries }}
          let again = 0
        end
        if settled_first * settled_second lt 0.5
          if again lt 0.5
            echo UNSETTLED state=$&state condition=$&condition point=$&point tries=$&tries
          end
        end

        if settled_first * settled_second gt 0.5
          * Rerun with a finer step where the output is faster than the step allows
          let own_fast = abs(keep_transition_first)
          let own_slow = abs(keep_transition_second)
          if own_slow lt own_fast
            let own_fast = abs(keep_transition_second)
            let own_slow = abs(keep_transition_first)
          end
{%- if not fixed_step %}
          if own_fast lt step * {{ step_divisor }} * 0.999
            let near_fast = own_fast
            let again = 1
          end
{%- endif %}
          if tries ge {{ max_tries }}
            let again = 0
          end
          if again lt 0.5
            echo ROW state=$&state condition=$&condition point=$&point slew=$&slew load=$&load step=$&step stop=$&stop tries=$&tries start_first=$&keep_start_first end_first=$&keep_end_first start_second=$&keep_start_second end_second=$&keep_end_second input_rise=$&keep_input_first input_fall=$&keep_input_second delay_first=$&keep_delay_first delay_second=$&keep_delay_second transition_first=$&keep_transition_first transition_second=$&keep_transition_second{% if charge %} charge_first=$&keep_charge_first charge_second=$&keep_charge_second{% endif %}
          end
        end
      end

      let fastest[point] = own_fast
      let slowest[point] = own_slow
      let point = point + 1
    end
    let condition = condition + 1
  end
  let state = state + 1
end
.endc
.end
