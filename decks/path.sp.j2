* wearpath path replay {{ title }}, {{ flavour }}, {{ corner }}
.lib "{{ model_library }}" {{ process }}
.temp {{ temperature }}

* Tighten the truncation error, as the arc decks do
.options trtol={{ truncation }}

{% for text in subcircuits -%}
{{ text }}
{% endfor -%}
* Supply
VPWR vpwr 0 {{ vdd }}

* Source ramp, its edge set in the control loop
VSOURCE {{ source }} 0 pwl(0 {{ source_start }} 1 {{ source_start }})

* Held side inputs
{% for node, level in held -%}
VHELD_{{ node }} {{ node }} 0 {{ level }}
{% endfor %}
* Cells
{% for name, nodes, cell in instances -%}
X{{ name }} {{ nodes }} {{ cell }}
{% endfor %}
* Wires from the parasitics file
{% for name, first, second, value in resistors -%}
R{{ name }} {{ first }} {{ second }} {{ value }}
{% endfor -%}
{% for name, node, value in capacitors -%}
C{{ name }} {{ node }} 0 {{ value }}
{% endfor %}
* Output load
CLOAD {{ sink }} 0 {{ load }}
{%- if hold %}

* Hold the sink at its starting rail through the operating point, and let it go before the edge,
* since the three-state net that it lies on has no driver until the path enables one
VPRESET preset 0 {{ hold.level }}
VRELEASE release 0 pwl(0 1 {{ hold.until }} 1 {{ hold.released }} 0)
BHOLD {{ sink }} 0 I = v(release) * (v({{ sink }}) - v(preset))
{%- endif %}

.control
set num_threads=1

* Keep only the probed nodes
save {{ probes|join(" ") }}

* Ages with their NMOS and PMOS shifts in V
compose age_n values {% for age in ages %} {{ "%.6g"|format(age[1]) }}{% endfor %} 0

compose age_p values {% for age in ages %} {{ "%.6g"|format(age[2]) }}{% endfor %} 0

* Make every loop variable before the first analysis, so that destroy all keeps it
let age = 0
let shift_n = 0
let shift_p = 0
let input_at = 0
{% for stage in stages -%}
let keep_in_{{ loop.index0 }} = 0
let keep_out_{{ loop.index0 }} = 0
let keep_end_{{ loop.index0 }} = 0
let keep_slew_{{ loop.index0 }} = 0
{% endfor -%}
let keep_sink = 0
let keep_sink_end = 0
let keep_slew = 0
let keep_points = 0
alter @vsource[pwl] = [ 0 {{ source_start }} {{ edge_at }} {{ source_start }} {{ ramp_end }} {{ source_end }} ]
while age < {{ ages|length }}

  * Shift every gate source by the age's shifts
  let shift_n = age_n[age]
  let shift_p = age_p[age]
{%- for name in nmos_sources %}
  alter {{ name }} dc = $&shift_n
{%- endfor %}
{%- for name in pmos_sources %}
  alter {{ name }} dc = $&shift_p
{%- endfor %}

  * Run the edge and time the source, every stage and the sink
  tran {{ step }} {{ stop }} 0 {{ step }}
  echo WINDOW age=$&age stop={{ stop }}
  let keep_points = length(time)
  meas tran slew trig v({{ source }}) val={{ slew_first }} {{ source_edge }}=1 targ v({{ source }}) val={{ slew_second }} {{ source_edge }}=1
  meas tran input_at when v({{ source }})={{ input_mid }} {{ source_edge }}=1
  let keep_slew = slew
{%- for stage in stages %}
  meas tran in_{{ loop.index0 }} when v({{ stage.input_node }})={{ input_mid }} {{ stage.input_edge }}=1 td={{ start }}
  meas tran slew_{{ loop.index0 }} trig v({{ stage.input_node }}) val={{ stage.slew_first }} {{ stage.input_edge }}=1 td={{ start }} targ v({{ stage.input_node }}) val={{ stage.slew_second }} {{ stage.input_edge }}=1 td={{ start }}
  meas tran out_{{ loop.index0 }} when v({{ stage.output_node }})={{ output_mid }} {{ stage.output_edge }}=1 td={{ start }}
  meas tran end_{{ loop.index0 }} find v({{ stage.output_node }}) at={{ end }}
  let keep_in_{{ loop.index0 }} = in_{{ loop.index0 }} - input_at
  let keep_out_{{ loop.index0 }} = out_{{ loop.index0 }} - input_at
  let keep_end_{{ loop.index0 }} = end_{{ loop.index0 }}
  let keep_slew_{{ loop.index0 }} = slew_{{ loop.index0 }}
{%- endfor %}
  meas tran sink_at when v({{ sink }})={{ output_mid }} {{ sink_edge }}=1 td={{ start }}
  meas tran sink_end find v({{ sink }}) at={{ end }}
  let keep_sink = sink_at - input_at
  let keep_sink_end = sink_end
  echo ROW age=$&age points=$&keep_points source_slew=$&keep_slew sink=$&keep_sink sink_end=$&keep_sink_end{% for stage in stages %} in_{{ loop.index0 }}=$&keep_in_{{ loop.index0 }} out_{{ loop.index0 }}=$&keep_out_{{ loop.index0 }} end_{{ loop.index0 }}=$&keep_end_{{ loop.index0 }} slew_{{ loop.index0 }}=$&keep_slew_{{ loop.index0 }}{% endfor %}
  destroy all
  let age = age + 1
end
.endc
.end
