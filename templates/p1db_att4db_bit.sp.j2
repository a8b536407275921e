* att4db_bit at {{ corner.name }}: compression at {{ '%g' % (freq / 1e9) }} GHz, {{ run.state }} state, trim code {{ run.code }}
{% from "nodesets.j2" import nodesets %}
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
vatt att 0 {{ '%.6g' % run.lines.att }}
vatt_n att_n 0 {{ '%.6g' % run.lines.att_n }}
vtrim0 trim0 0 {{ '%.6g' % run.lines.trim[0] }}
vtrim1 trim1 0 {{ '%.6g' % run.lines.trim[1] }}
xbit rfin rfout att att_n trim0 trim1 vdd 0 att4db_bit

* PORTS
* Each DC block is a battery set to its port's operating point, which is how an ideal block
* looks over a 10 ns run. A 1 uF capacitor stalled the first time step at ff_hot.
vport1 source1 0 dc 0 sin(0 0 {{ '%g' % freq }})
rport1 source1 p1 50
vblock1 rfin p1 dc 0
rport2 p2 0 50
vblock2 rfout p2 dc 0

{{ nodesets(run.boxes) -}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* OPERATING POINT
* The ports are opened for it, so the bit's own network sets the RF level.
alter rport1 = 1e15
alter rport2 = 1e15
op
{% for node in run.printed %}
echo "{{ run.name }}.{{ node }} = $&v({{ node }})"
{% endfor %}
let level_in = v(rfin)
let level_out = v(rfout)
alter vblock1 dc = $&level_in
alter vblock2 dc = $&level_out
alter rport1 = 50
alter rport2 = 50
{% for drive in drives %}

* {{ drive.name | upper }}: {{ '%g' % drive.dbm }} DBM
alter @vport1[sin] = [ 0 {{ '%.9g' % drive.emf }} {{ '%g' % freq }} ]
tran {{ '%g' % step }} {{ '%g' % stop }} {{ '%g' % start }} {{ '%g' % step }}
linearize {{ vectors | join(' ') }}
wrdata {{ drive.name }}.txt {{ vectors | join(' ') }}
destroy all
{% endfor %}
.endc
.end
