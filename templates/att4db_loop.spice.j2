{% from "devices.j2" import mos %}
{% set n = params.replicas %}
{% set r = "R" if cdl else "XR" %}
{% set x = "" if cdl else "X" %}
{{ replica -}}
.subckt att4db_loop {{ ports | join(" ") }}

* BIAS CURRENT
* The amplifier's tail only; the bridge sets its own arms' current. With rppd, as in the bridge, the output
* device's current and the loads' keep their ratio over the corners, and with it the amplifier's balance.
{% set count, length = bias_segments %}
{% for index in range(count) %}
{{ r }}bias_{{ index }} {{ "pbias" if loop.first else "bias_" ~ index }} {{ "VSS" if loop.last else "bias_" ~ (index + 1) }} VSS {{ params.bias_resistor }} w=0.5u l={{ length }}u
{% endfor %}

* BRIDGE
* Each arm is fed from VDD through rppd, one top resistor for each replica finger under one arm and for each string of
* {{ params.reference }} Rs-sized units under the other; {{ n }} of each in parallel. The amplifier balances the bridge,
* so a finger matches a string, and the drop across it is the top resistor's share of the gate drive, VDD less the
* RF level. The arms return to RFS, which the bit joins to RF where the RF level is used.
{# The top row's dummies sit with both heads on VDD #}
{{ r }}top_dummy0 VDD VDD VSS rppd w={{ params.top[0] }}u l={{ params.top[1] }}u
{{ r }}top_dummy1 VDD VDD VSS rppd w={{ params.top[0] }}u l={{ params.top[1] }}u
{% for k in range(n) %}
{{ r }}top_rep{{ k }} VDD sense VSS rppd w={{ params.top[0] }}u l={{ params.top[1] }}u
{{ r }}top_ref{{ k }} VDD ref VSS rppd w={{ params.top[0] }}u l={{ params.top[1] }}u
Xreplica{{ k }} sense RFS VDD RFS VDD VSS att4db_replica
{% for index in range(params.reference) %}
{% set above = "ref" if loop.first else "ref" ~ k ~ "_" ~ index %}
{% set below = "RFS" if loop.last else "ref" ~ k ~ "_" ~ (index + 1) %}
{{ r }}ref{{ k }}_{{ index }} {{ above }} {{ below }} VSS rppd w={{ params.unit_width }}u l={{ params.unit_length }}u
{% endfor %}
{% endfor %}

* AMPLIFIER, OUTPUT AND START-UP
* Matched pairs are listed finger by finger; the rows' dummies are drawn but not listed. With RF near VDD the input pair is cut off and nothing drives the gate; the weak start-up device lifts it.
{{ mos(devices, cdl) -}}
{{ x }}Cmiller gate RF cap_cmim w=5u l=5u
.ends att4db_loop
