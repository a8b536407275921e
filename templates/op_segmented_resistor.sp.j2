* segmented_resistor at {{ corner.name }}: resistance from {{ ends[0] }} to {{ ends[1] }}
{% include "corner.spice.j2" %}
.include {{ netlist }}
xdut {{ nodes | join(' ') }} segmented_resistor
va drive 0 1

.control
op
let ohms = -1 / i(va)
print ohms
.endc
.end
