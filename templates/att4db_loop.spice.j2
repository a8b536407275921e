{% set n = params.replicas %}
.subckt att4db_loop VDD VSS RF

* BIAS CURRENT
* The amplifier's tail only; the bridge sets its own arms' current. With rppd, as in the bridge, the output
* device's current and the loads' keep their ratio over the corners, and with it the amplifier's balance.
XRbias pbias VSS VSS {{ params.bias_resistor }} w=0.5u l={{ params.bias_length }}u
XMbias pbias pbias VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* BRIDGE
* Each arm is fed from VDD through rppd, one top resistor for each replica finger under one arm and for each string of
* {{ params.reference }} Rs-sized units under the other; {{ n }} of each in parallel. The amplifier balances the bridge,
* so a finger matches a string, and the drop across it is the top resistor's share of the gate drive, VDD less the
* RF level.
{% set bottom = "split" if split else "RF" %}
{% for k in range(n) %}
XRtop_rep{{ k }} VDD sense VSS rppd w={{ params.top[0] }}u l={{ params.top[1] }}u
XRtop_ref{{ k }} VDD ref VSS rppd w={{ params.top[0] }}u l={{ params.top[1] }}u
Xreplica{{ k }} sense {{ bottom }} VDD {{ bottom }} VDD VSS att4db_replica
{% for index in range(params.reference) %}
{% set above = "ref" if loop.first else "ref" ~ k ~ "_" ~ index %}
{% set below = bottom if loop.last else "ref" ~ k ~ "_" ~ (index + 1) %}
XRref{{ k }}_{{ index }} {{ above }} {{ below }} VSS rppd w={{ params.unit_width }}u l={{ params.unit_length }}u
{% endfor %}
{% endfor %}
{% if split %}
* Loop-gain bench only: the branches' return is opened for AC and driven through a large capacitor.
Lsplit RF split 1G
Csplit split inject 1G
Vinject inject 0 dc 0 ac 1
{% endif %}

* ERROR AMPLIFIER
XMtail tail pbias VDD VDD sg13_lv_pmos w={{ params.tail[0] }}u l={{ params.tail[1] }}u ng={{ params.tail[2] }}
XMin_rep mirror sense tail tail sg13_lv_pmos w={{ params.pair[0] }}u l={{ params.pair[1] }}u ng={{ params.pair[2] }}
XMin_ref gate ref tail tail sg13_lv_pmos w={{ params.pair[0] }}u l={{ params.pair[1] }}u ng={{ params.pair[2] }}
XMload_rep mirror mirror VSS VSS sg13_lv_nmos w={{ params.load[0] }}u l={{ params.load[1] }}u ng={{ params.load[2] }}
XMload_ref gate mirror VSS VSS sg13_lv_nmos w={{ params.load[0] }}u l={{ params.load[1] }}u ng={{ params.load[2] }}

* OUTPUT
* The output device runs near the loads' current density, so the amplifier sits near balance.
XMout RF gate VSS VSS sg13_lv_nmos w={{ params.output[0] }}u l={{ params.output[1] }}u ng={{ params.output[2] }}
XCmiller gate RF cap_cmim w=5u l=5u

* START-UP
* With RF near VDD the input pair is cut off and nothing drives the gate; this weak device lifts it.
XMstart VDD RF gate VSS sg13_lv_nmos w=0.15u l=10u ng=1
.ends att4db_loop
