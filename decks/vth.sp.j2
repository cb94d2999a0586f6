* wearpath threshold deck {{ model }} w={{ width }} l={{ length }} um, {{ flavour }}, {{ corner }}
.lib "{{ model_library }}" {{ process }}
.temp {{ temperature }}

{{ subcircuit }}

{% if polarity == "n" -%}
* Source and bulk at ground, drain just above
VSOURCE source 0 0
VDRAIN drain 0 {{ drain_level }}
VGATE gate 0 0
{% else -%}
* Source and bulk at the supply, drain just below
VSOURCE source 0 {{ supply }}
VDRAIN drain 0 {{ drain_level }}

* Sweep the source-to-gate voltage, so that |Vgs| runs from 0 to the supply
VGATE source gate 0
{% endif %}
* Device under test, bulk tied to source
XDUT drain gate source source {{ cell_name }}

.control
set num_threads=1

* Shifts in V
* compose makes a scalar of one value, which ngspice will not index, so the list ends in an unused 0.
compose shift_values values {% for shift in shifts %} {{ "%.6g"|format(shift) }}{% endfor %} 0

* Make every loop variable before the first analysis, so that destroy all keeps it
let shift_count = {{ shifts|length }}
let shift_index = 0
let shift = 0
let point = 0
let point_count = 0
let value = 0
let first = 0
let last = 0

while shift_index < shift_count
  let shift = shift_values[shift_index]
  alter {{ shift_source }} dc = $&shift
  dc vgate 0 {{ supply }} {{ step }}

  * Take |Vgs| from the nodes and the drain current in its conducting direction
{%- if polarity == "n" %}
  let level = v(gate) - v(source)
  let current = -i(vdrain)
{%- else %}
  let level = v(source) - v(gate)
  let current = i(vdrain)
{%- endif %}
  let point_count = length(current)
  let first = level[0]
  let last = level[point_count - 1]

  * Print the row in pieces, one current per sweep point
  echo -n ROW shift=$&shift count=$&point_count first=$&first last=$&last
  let point = 0
  while point < point_count
    let value = current[point]
    echo -n " i$&point=$&value"
    let point = point + 1
  end
  echo
  destroy all
  let shift_index = shift_index + 1
end
.endc
.end
