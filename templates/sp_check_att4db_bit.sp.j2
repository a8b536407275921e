* att4db_bit at {{ corner.name }}: two-port S-parameters from ngspice's own sp analysis
{% include "corner.spice.j2" %}
.include {{ model }}
.include {{ cell }}

* SUPPLY AND LINES
vdd vdd 0 {vdd}
vatt att 0 0
vatt_n att_n 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
xbit rfin rfout att att_n trim0 trim1 vdd 0 att4db_bit

* PORTS
* Each port source carries its own 50 ohm in series, so p1 and p2 are the reference planes, as in the AC bench.
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cport1 p1 rfin 1u
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
cport2 p2 rfout 1u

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
sp lin {{ points }} {{ start }} {{ stop }}
wrdata {{ run.name }}_sp.txt s_1_1 s_1_2 s_2_1 s_2_2
{% endfor %}
.endc
.end
