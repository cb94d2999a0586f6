* wearpath arc deck {{ cell_name }} {{ related_pin }} to {{ output }}, {{ flavour }}, {{ corner }}
.lib "{{ model_library }}" {{ process }}
.temp {{ temperature }}

* Tighten the truncation error, so that fast inner nodes get short steps under a long maximum step
.options trtol={{ truncation }}

{{ subcircuit }}
* Supplies
VPWR vpwr 0 {{ vdd }}
VGND vgnd 0 0

* Driven input, one edge a transient, as a ramp of {{ ramp_segments }} equal segments
VIN in 0 pwl(0 0 1 0)

* Side inputs, set per state
{% for pin in side_pins -%}
VSIDE_{{ pin }} side_{{ pin }} 0 0
{% endfor %}
* Cell under test and its load
XDUT {{ connections }} {{ cell_name }}
CLOAD out 0 1f{% if preset %}

* Hold the output at its starting rail through the operating point, and let it go before the edge
* The hold is a conductance of v(hold) siemens, so it draws no current at all once released.
VPRESET preset 0 0
VHOLD hold 0 pwl(0 1 {{ hold_until }} 1 {{ release_at }} 0)
BHOLD out 0 I = v(hold) * (v(out) - v(preset)){% endif %}

{#- One edge from its own operating point, with its own step, window and tries.
    A failed meas leaves its keep_ vector stale, but the failure line then
    rejects the arc in the parser. -#}
{% macro edge(name, low, high, sense) %}
      * Drive the {{ name }} edge from its own operating point
      let tries_{{ name }} = 0
      let step_guess = {{ step_margin }} * guess_{{ name }}
      let keep_shared_{{ name }} = shared
      let window_guess = window_{{ name }}
      let again = 1
      while again > 0.5
        let tries_{{ name }} = tries_{{ name }} + 1

        * Bind the step by this edge's output, and at the charge point by the input ramp too
        let step = step_guess
        if charge_here gt 0.5
          if slew lt step
            let step = slew
          end
        end
        let step = step / {{ step_divisor }}

        * Take the step of the point's first condition, so that the conditions' time points and errors agree
        if keep_shared_{{ name }} gt 0.5
          let step = steps_{{ name }}[neighbour]
        end
{%- if fixed_step %}
        let step = {{ "%.6g"|format(fixed_step[0] if name == "first" else fixed_step[1]) }}
{%- endif %}
        * End the window the set transitions after the guessed output crossing, and no sooner than the ramp.
        * A two-stage output such as fa_1's SUM crosses long after a fast ramp ends.
        let stop = rise_at + ramp + window_count * window_guess
        let early = ramp / 2 + delay_{{ name }} + window_count * window_guess
        if charge_here lt 0.5
          if early lt ramp
            let early = ramp
          end
          let stop = rise_at + early
        else
          if rise_at + early gt stop
            let stop = rise_at + early
          end
        end
        let finish = stop + 2 * step{% if edge_levels %}

        * Set this edge's side inputs and the output's starting rail
{%- for pin, level in edge_levels[name].sides %}
        alter vside_{{ pin }} dc = {{ level }}
{%- endfor %}
        alter vpreset dc = {{ edge_levels[name].preset }}{% endif %}

        * Break a ramp shorter than {{ ramp_segments }} steps into segments that ngspice must land on
        if ramp lt {{ ramp_segments }} * step
          alter @vin[pwl] = [ 0 {{ low }} $&rise_at {{ low }}{% for k in range(1, ramp_segments + 1) %} $&corner_{{ k }} {{ "%.6g"|format(low + (high - low) * k / ramp_segments) }}{% endfor %} ]
        else
          alter @vin[pwl] = [ 0 {{ low }} $&rise_at {{ low }} $&corner_{{ ramp_segments }} {{ high }} ]
        end

        * Run the edge and print its window for the parser
        tran $&step $&finish 0 $&step
        echo WINDOW edge={{ name }} stop=$&stop
        let keep_points_{{ name }} = length(time)
        meas tran start_level find v(out) at=$&rise_at
        meas tran end_level find v(out) at=$&stop
        let keep_start_{{ name }} = start_level
        let keep_end_{{ name }} = end_level
        let again = 0
        let settled_{{ name }} = 1
        if abs(end_level - start_level) lt {{ settled }}
          * Widen the window where the output has not settled
          let settled_{{ name }} = 0
          let window_guess = 4 * window_guess
          let again = 1
        else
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

          * Keep the six time points around each output crossing, as offsets from the crossing that meas found
{%- for level_name, level in crossing_levels %}
          meas tran crossing_{{ level_name }} when v(out)={{ level }} td=$&rise_at cross=1
          let sample = floor(mean(time le crossing_{{ level_name }}) * length(time) + 0.5) - {{ crossing_samples // 2 }}
          if sample lt 0
            let sample = 0
          end
          if sample gt length(time) - {{ crossing_samples }}
            let sample = length(time) - {{ crossing_samples }}
          end
          let last = sample + {{ crossing_samples - 1 }}
          let keep_{{ level_name }}_time_{{ name }} = time[sample, last] - crossing_{{ level_name }}
          let keep_{{ level_name }}_voltage_{{ name }} = v(out)[sample, last] - {{ level }}
{%- endfor %}
{%- if charge %}
          if charge_here gt 0.5
            meas tran charge integ i(vin) from=$&charge_from to=$&stop
            let keep_charge_{{ name }} = charge
          end
{%- endif %}
{%- if not fixed_step %}

          * Refine the step where the output is faster than the step allows, and a shared step where more than the margin faster
          let tolerance = 0.9995
          if keep_shared_{{ name }} gt 0.5
            let tolerance = {{ step_margin }}
          end
          if abs(transition) lt step * {{ step_divisor }} * tolerance
            let step_guess = abs(transition)
            let keep_shared_{{ name }} = 0
            let again = 1
          end
{%- endif %}
        end
        if tries_{{ name }} ge {{ max_tries }}
          let again = 0
        end
        destroy all
      end
      let keep_step_{{ name }} = step
      let keep_stop_{{ name }} = stop
      if settled_{{ name }} lt 0.5
        echo UNSETTLED state=$&state condition=$&condition point=$&point edge={{ name }} tries=$&tries_{{ name }}
      end
{%- endmacro %}
{%- set samples %}{% for edge in ('first', 'second') %}{% for level_name, level in crossing_levels %} {{ level_name }}_time_{{ edge }}=$&keep_{{ level_name }}_time_{{ edge }} {{ level_name }}_voltage_{{ edge }}=$&keep_{{ level_name }}_voltage_{{ edge }}{% endfor %}{% endfor %}{% endset %}
{%- set row = "ROW state=$&state condition=$&condition point=$&point slew=$&slew load=$&load step_first=$&keep_step_first step_second=$&keep_step_second stop_first=$&keep_stop_first stop_second=$&keep_stop_second tries_first=$&tries_first tries_second=$&tries_second shared_first=$&keep_shared_first shared_second=$&keep_shared_second points_first=$&keep_points_first points_second=$&keep_points_second start_first=$&keep_start_first end_first=$&keep_end_first start_second=$&keep_start_second end_second=$&keep_end_second " ~ input_keys[0] ~ "=$&keep_input_first " ~ input_keys[1] ~ "=$&keep_input_second linear_delay_first=$&keep_delay_first linear_delay_second=$&keep_delay_second linear_transition_first=$&keep_transition_first linear_transition_second=$&keep_transition_second" %}
{%- set row = row ~ samples %}
.control
set num_threads=1

* Keep only the probed nodes
save v(in) v(out) i(vin)

* Points with their neighbour, condition, charge flag and shared-step flag, then states and conditions
* compose makes a scalar of one value, which ngspice will not index, so each list ends in an unused 0.
* compose also reads "-1 -1" as one difference, so neighbours are written one up, with 0 for none.
compose point_slew values {% for p in points %} {{ "%.6g"|format(p[0] * 1e-9) }}{% endfor %} 0

compose point_load values {% for p in points %} {{ "%.6g"|format(p[1] * 1e-12) }}{% endfor %} 0

compose point_neighbour values {% for p in points %} {{ p[2] + 1 }}{% endfor %} 0

compose point_condition values {% for p in points %} {{ p[3] }}{% endfor %} 0

compose point_charge values {% for p in points %} {{ p[4] }}{% endfor %} 0

compose point_second_neighbour values {% for p in points %} {{ p[5] + 1 }}{% endfor %} 0

compose point_shared values {% for p in points %} {{ p[6] }}{% endfor %} 0

* Guesses run state by state, one per point, and 0 means none
compose point_guess_first values {% for g in guesses %} {{ "%.6g"|format(g[0] * 1e-9) }}{% endfor %} 0

compose point_guess_second values {% for g in guesses %} {{ "%.6g"|format(g[1] * 1e-9) }}{% endfor %} 0

* Guessed delays are never negative here, since compose would merge a negative into the value before it
compose point_delay_first values {% for g in guesses %} {{ "%.6g"|format(g[2] * 1e-9) }}{% endfor %} 0

compose point_delay_second values {% for g in guesses %} {{ "%.6g"|format(g[3] * 1e-9) }}{% endfor %} 0

{% for pin in side_pins -%}
compose state_{{ pin }} values {% for state in states %} {{ "%.6g"|format(state[pin] * vdd) }}{% endfor %} 0

{% endfor -%}
compose condition_n values {% for c in conditions %} {{ "%.6g"|format(c[1]) }}{% endfor %} 0

compose condition_p values {% for c in conditions %} {{ "%.6g"|format(c[2]) }}{% endfor %} 0

* Make every loop variable before the first analysis, so that destroy all keeps it
let point_count = {{ points|length }}
let state_count = {{ states|length }}
let transitions_first = vector(point_count)
let transitions_second = vector(point_count)
let state = 0
let condition = 0
let point = 0
let level = 0
let shift_n = 0
let shift_p = 0
let slew = 0
let load = 0
let ramp = 0
let neighbour = 0
let guess_first = 0
let guess_second = 0
let step_guess = 0
let window_guess = 0
let again = 0
let step = 0
let rise_at = 0
let stop = 0
let finish = 0
let charge_from = 0
let charge_here = 0
let window_count = 0
let guess_index = 0
let second_neighbour = 0
let shared = 0
let tolerance = 0
let keep_shared_first = 0
let keep_shared_second = 0
let steps_first = vector(point_count)
let steps_second = vector(point_count)
let window_first = 0
let window_second = 0
let delay_first = 0
let delay_second = 0
let early = 0
let delays_first = vector(point_count)
let delays_second = vector(point_count)
let reach = 0
let tries_first = 0
let settled_first = 0
let keep_step_first = 0
let keep_stop_first = 0
let keep_points_first = 0
let keep_start_first = 0
let keep_end_first = 0
let keep_input_first = 0
let keep_delay_first = 0
let keep_transition_first = 0
let keep_charge_first = 0
let tries_second = 0
let settled_second = 0
let keep_step_second = 0
let keep_stop_second = 0
let keep_points_second = 0
let keep_start_second = 0
let keep_end_second = 0
let keep_input_second = 0
let keep_delay_second = 0
let keep_transition_second = 0
let keep_charge_second = 0
let sample = 0
let last = 0
{% for edge in ("first", "second") -%}
{% for level_name, level in crossing_levels -%}
let keep_{{ level_name }}_time_{{ edge }} = vector({{ crossing_samples }})
let keep_{{ level_name }}_voltage_{{ edge }} = vector({{ crossing_samples }})
{% endfor -%}
{% endfor -%}
{% for k in range(1, ramp_segments + 1) -%}
let corner_{{ k }} = 0
{% endfor %}

while state < state_count
{%- for pin in side_pins %}
  let level = state_{{ pin }}[state]
  alter vside_{{ pin }} dc = $&level
{%- endfor %}
  let condition = -1
  let point = 0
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

    * Set the load and the input ramp
    let slew = point_slew[point]
    let load = point_load[point]
    let charge_here = point_charge[point]
    let ramp = slew / {{ "%.6g"|format(slew_span) }}
    let window_count = {{ window_transitions }}
    if charge_here gt 0.5
      let window_count = {{ charge_window_transitions }}
    end
{%- if load_offset %}

    * Load the output by the index less its own capacitance, which the index holds
    let external = load - {{ load_offset }}
    alter cload = $&external
{%- else %}
    alter cload = $&load
{%- endif %}
    let rise_at = {{ start }}
    let charge_from = rise_at / 2
{%- for k in range(1, ramp_segments + 1) %}
    let corner_{{ k }} = rise_at + ramp * {{ "%.6g"|format(k / ramp_segments) }}
{%- endfor %}

    * Take the neighbour's output transitions, or the first guess for the first point
    let neighbour = point_neighbour[point] - 1
    let shared = point_shared[point]
{%- if initial_transition %}
    let guess_first = {{ "%.6g"|format(initial_transition * 1e-9) }}
    let guess_second = {{ "%.6g"|format(initial_transition * 1e-9) }}
{%- else %}
    let guess_first = slew
    let guess_second = slew
{%- endif %}
    let delay_first = ramp / 2
    let delay_second = ramp / 2
    if neighbour ge 0
      let guess_first = transitions_first[neighbour]
      let guess_second = transitions_second[neighbour]
      let delay_first = delays_first[neighbour]
      let delay_second = delays_second[neighbour]
    end
    let window_first = guess_first
    let window_second = guess_second

    * Stretch the window with the load, or along the line of two lighter loads of the same slew
    * ngspice refuses to divide by less than about 1e-15, so the loads go in as fF.
    let second_neighbour = point_second_neighbour[point] - 1
    if neighbour ge 0
      let reach = (1e15 * load) / (1e15 * point_load[neighbour])
      if reach gt 1
        let window_first = reach * guess_first
        let window_second = reach * guess_second
      end
    end
    if second_neighbour ge 0
      let reach = 1e15 * (load - point_load[neighbour]) / (1e15 * (point_load[neighbour] - point_load[second_neighbour]))
      let window_first = guess_first + reach * (guess_first - transitions_first[second_neighbour])
      let window_second = guess_second + reach * (guess_second - transitions_second[second_neighbour])
      if window_first lt guess_first
        let window_first = guess_first
      end
      if window_second lt guess_second
        let window_second = guess_second
      end
    end

    * Take the guesses from earlier rounds where the deck has them
    let guess_index = state * point_count + point
    if point_guess_first[guess_index] gt 0
      let guess_first = point_guess_first[guess_index]
      let guess_second = point_guess_second[guess_index]
      let window_first = guess_first
      let window_second = guess_second
      let delay_first = point_delay_first[guess_index]
      let delay_second = point_delay_second[guess_index]
    end
{{ edge("first", *edge_inputs.first) }}
{{ edge("second", *edge_inputs.second) }}

    * Print the point and keep its transitions for the points after it
    if settled_first * settled_second gt 0.5
{%- if charge %}
      if charge_here gt 0.5
        echo {{ row }} charge_first=$&keep_charge_first charge_second=$&keep_charge_second
      else
        echo {{ row }}
      end
{%- else %}
      echo {{ row }}
{%- endif %}
    end
    let transitions_first[point] = abs(keep_transition_first)
    let delays_first[point] = keep_delay_first
    let delays_second[point] = keep_delay_second
    let transitions_second[point] = abs(keep_transition_second)
    let steps_first[point] = keep_step_first
    let steps_second[point] = keep_step_second
    let point = point + 1
  end
  let state = state + 1
end
.endc
.end
