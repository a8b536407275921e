* att4db_bit at {{ corner.name }}: two-port AC from 50 ohm ports, both states, every trim code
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
vdd vdd 0 {vdd}
vatt att 0 0
vatt_n att_n 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
xbit rfin rfout att att_n trim0 trim1 vdd 0 att4db_bit

* PORTS
* Ideal 50 ohm ports behind ideal DC blocks, so the bit's own network sets the RF level.
vport1 source1 0 dc 0 ac 0
rport1 source1 p1 50
cport1 p1 rfin 1u
vport2 source2 0 dc 0 ac 0
rport2 source2 p2 50
cport2 p2 rfout 1u

* The default vntol of 1 uV left a well fed at 0 V at -0.7 uV in some runs, which the rails check refuses.
.options vntol=1n
{% if noopiter %}
* A second try: the operating point starts from gmin stepping.
.options noopiter
{% endif %}
{% for node, level in levels.items() %}
.nodeset v({{ node }})={{ '%.6g' % level }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for run in runs %}

* {{ run.name | upper }}
alter vatt dc = {{ '%.6g' % run.lines.att }}
alter vatt_n dc = {{ '%.6g' % run.lines.att_n }}
alter vtrim0 dc = {{ '%.6g' % run.lines.trim[0] }}
alter vtrim1 dc = {{ '%.6g' % run.lines.trim[1] }}
op
{% for node in run.printed %}
echo "{{ run.name }}.{{ node }} = $&v({{ node }})"
{% endfor %}
alter vport1 ac = 2
alter vport2 ac = 0
ac lin {{ points }} {{ start }} {{ stop }}
let s11 = v(p1) - 1
let s21 = v(p2)
wrdata {{ run.name }}_port1.txt s11 s21
alter vport1 ac = 0
alter vport2 ac = 2
ac lin {{ points }} {{ start }} {{ stop }}
let s22 = v(p2) - 1
let s12 = v(p1)
wrdata {{ run.name }}_port2.txt s22 s12
{% endfor %}
.endc
.end
