.subckt att4db_loop VDD VSS RF

* BIAS CURRENT
XRbias pbias VSS VSS rhigh w=0.5u l={{ params.bias_length }}u
XMbias pbias pbias VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* REPLICA AND REFERENCE BRANCHES
XMsrc_rep sense pbias VDD VDD sg13_lv_pmos w=32u l=1u ng=8
XMsrc_ref ref pbias VDD VDD sg13_lv_pmos w=32u l=1u ng=8
{% set bottom = "split" if split else "RF" %}
Xreplica sense {{ bottom }} VDD {{ bottom }} VDD VSS att4db_replica
{% for index in range(params.reference) %}
XRref{{ index }} {{ "ref" if loop.first else "ref_" ~ index }} {{ bottom if loop.last else "ref_" ~ (index + 1) }} VSS rppd w={{ params.unit_width }}u l={{ params.unit_length }}u
{% endfor %}
{% if split %}
* Loop-gain bench only: the branches' return is opened for AC and driven through a large capacitor.
Lsplit RF split 1G
Csplit split inject 1G
Vinject inject 0 dc 0 ac 1
{% endif %}

* ERROR AMPLIFIER
XMtail tail pbias VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XMin_rep mirror sense tail tail sg13_lv_pmos w=10u l=0.5u ng=2
XMin_ref gate ref tail tail sg13_lv_pmos w=10u l=0.5u ng=2
XMload_rep mirror mirror VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMload_ref gate mirror VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* OUTPUT
* The output device runs at the loads' current density, so the amplifier sits at balance at every corner.
XMout RF gate VSS VSS sg13_lv_nmos w=32u l=1u ng=7
XCmiller gate RF cap_cmim w=5u l=5u

* START-UP
* With RF near VDD the input pair is cut off and nothing drives the gate; this weak device lifts it.
XMstart VDD RF gate VSS sg13_lv_nmos w=0.15u l=10u ng=1
.ends att4db_loop
