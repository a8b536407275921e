* att4db_bit at {{ corner.name }}: replica loop, {{ mode }}, {{ run.state }} state
{% from "nodesets.j2" import nodesets %}
{% if signoff %}
* MODELS OF ONE MISMATCH SAMPLE
.include {{ signoff.header }}
{% else %}
{% include "corner.spice.j2" %}
.include {{ model }}
{% endif %}
.include {{ cell }}

* SUPPLY AND LINES
{% if mode == "supply_step" %}
* The supply steps up by {{ '%g' % rise }} V at {{ '%g' % at }} s; the lines stay where they are.
vdd vdd 0 pwl(0 {vdd} {{ '%g' % at }} {vdd} {{ '%g' % (at + edge) }} {{ '{vdd+%g}' % rise }})
vatt att 0 {{ '%.6g' % run.lines.att }}
vatt_n att_n 0 {{ '%.6g' % run.lines.att_n }}
vtrim0 trim0 0 {{ '%.6g' % run.lines.trim[0] }}
vtrim1 trim1 0 {{ '%.6g' % run.lines.trim[1] }}
{% elif mode == "startup" %}
* Every supply and line rises from 0 V to its level in {{ '%g' % ramp }} s.
vdd vdd 0 pwl(0 0 {{ '%g' % ramp }} {vdd})
vatt att 0 pwl(0 0 {{ '%g' % ramp }} {{ '%.6g' % run.lines.att }})
vatt_n att_n 0 pwl(0 0 {{ '%g' % ramp }} {{ '%.6g' % run.lines.att_n }})
vtrim0 trim0 0 pwl(0 0 {{ '%g' % ramp }} {{ '%.6g' % run.lines.trim[0] }})
vtrim1 trim1 0 pwl(0 0 {{ '%g' % ramp }} {{ '%.6g' % run.lines.trim[1] }})
{% else %}
vdd vdd 0 {vdd}
vatt att 0 {{ '%.6g' % run.lines.att }}
vatt_n att_n 0 {{ '%.6g' % run.lines.att_n }}
vtrim0 trim0 0 {{ '%.6g' % run.lines.trim[0] }}
vtrim1 trim1 0 {{ '%.6g' % run.lines.trim[1] }}
{% endif %}
xbit rfin rfout att att_n trim0 trim1 vdd 0 att4db_bit

* PORTS
* 50 ohm ports behind DC blocks of {{ '%g' % block }} F, as the next stage's coupling capacitor.
rport1 p1 0 50
cport1 p1 rfin {{ '%g' % block }}
rport2 p2 0 50
cport2 p2 rfout {{ '%g' % block }}

{% if mode != "startup" %}
{{ nodesets(run.boxes) -}}
{% endif %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% if mode == "startup" %}
tran {{ '%g' % step }} {{ '%g' % stop }}
wrdata startup.txt{% for node in traced %} v({{ node }}){% endfor %}

{% elif mode == "supply_step" %}
tran {{ '%g' % step }} {{ '%g' % stop }}
wrdata supply_step.txt v(xbit.rf_bias) v(vdd)
{% else %}
op
{% for node in run.printed %}
echo "{{ node }} = $&v({{ node }})"
{% endfor %}
echo "supply_current = $&i(vdd)"
{% if mode == "gain" %}
ac dec {{ per_decade }} {{ '%g' % start }} {{ '%g' % stop }}
let gain = -v(xbit.rf_bias) / v(xbit.split)
wrdata gain.txt gain
{% endif %}
{% endif %}
.endc
.end
