* att4db_bit at {{ corner.name }}: start-up from 0 V to the operating point, {{ run.state }} state, trim code {{ run.code }}
{% if signoff %}
* MODELS AND CELLS FROM SIGNOFF
.include {{ signoff.header }}
.include {{ signoff.netlist }}
{% else %}
{% include "corner.spice.j2" %}
.include {{ model }}
.include {{ cell }}
{% endif %}

* SUPPLY AND LINES
* Every supply and line rises from 0 V in {{ '%g' % ramp }} s. The ports carry no DC and are left open.
vdd vdd 0 pwl(0 0 {{ '%g' % ramp }} {vdd})
vatt att 0 pwl(0 0 {{ '%g' % ramp }} {{ '%.6g' % run.lines.att }})
vatt_n att_n 0 pwl(0 0 {{ '%g' % ramp }} {{ '%.6g' % run.lines.att_n }})
vtrim0 trim0 0 pwl(0 0 {{ '%g' % ramp }} {{ '%.6g' % run.lines.trim[0] }})
vtrim1 trim1 0 pwl(0 0 {{ '%g' % ramp }} {{ '%.6g' % run.lines.trim[1] }})
xbit rfin rfout att att_n trim0 trim1 vdd 0 att4db_bit

* With the default abstol of 1 pA three Monte Carlo samples at ff_cold went on at steps of tens of ps after the
* ramp and ran past the time limit. The start-up only places the nodesets, and each bench solves its own
* operating point at the default tolerances.
.options abstol=1e-10
.control
set num_threads=1
* The run goes one step past the last measure, since a measure at the very end can fall outside the run.
tran {{ '%g' % step }} {{ '%g' % (stop + step) }}
{% for node in nodes %}
meas tran end_{{ loop.index }} find v({{ node }}) at={{ '%g' % stop }}
meas tran early_{{ loop.index }} find v({{ node }}) at={{ '%g' % early }}
echo "end.{{ node }} = $&end_{{ loop.index }}"
echo "early.{{ node }} = $&early_{{ loop.index }}"
{% endfor %}
.endc
.end
