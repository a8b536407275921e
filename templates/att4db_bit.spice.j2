{% set x = "" if cdl else "X" %}
{% macro rppd(name, plus, minus, resistor) %}
{% for index in range(resistor.segments) %}
{{ x }}R{{ name }}_{{ index }} {{ plus }} {{ minus }} VSS rppd w={{ resistor.width }}u l={{ resistor.length }}u
{% endfor %}
{% endmacro %}
{% macro chain(name, top, middle, bottom, units, unit) %}
{% set count = units.top + units.bottom %}
{% set nodes = [top] %}
{% for index in range(1, count) %}
{% do nodes.append(middle if index == units.top else name ~ "_" ~ index) %}
{% endfor %}
{% do nodes.append(bottom) %}
{% for index in range(count) %}
{{ x }}R{{ name }}{{ index }} {{ nodes[index] }} {{ nodes[index + 1] }} VSS rppd w={{ unit.unit_width }}u l={{ unit.unit_length }}u
{% endfor %}
{% endmacro %}
{{ series }}
{{ shunt }}
{{ trim_cell }}
{{ bias_cell }}
.subckt {{ name }} RFIN RFOUT ATT ATT_N TRIM0 TRIM1 VDD VSS

* RF BIAS
{% if kind == "divider" %}
{{ chain("bias", "VDD", "rf_bias", "VSS", bias, bias) }}
{% elif kind == "drop" %}
Xdrop VDD rf_bias VDD rf_bias VDD VSS att4db_drop
{% for index in range(drop.sink) %}
{{ x }}Rsink{{ index }} {{ "rf_bias" if loop.first else "sink_" ~ index }} {{ "VSS" if loop.last else "sink_" ~ (index + 1) }} VSS rppd w={{ drop.unit_width }}u l={{ drop.unit_length }}u
{% endfor %}
{% else %}
Xloop VDD VSS rf_bias {{ "split" if split else "rf_bias" }} att4db_loop
{% if split %}
* Loop-gain bench only: the bridge's return is opened for AC and driven through a large capacitor.
Lsplit rf_bias split 1G
Csplit split inject 1G
Vinject inject 0 dc 0 ac 1
{% endif %}
{% endif %}
{{ x }}Cbias rf_bias VSS cap_cmim w={{ bias.decoupling[0] }}u l={{ bias.decoupling[1] }}u
{{ x }}Rfin rf_bias RFIN VSS rhigh w=0.5u l={{ bias.feed_length }}u
{{ x }}Rfout rf_bias RFOUT VSS rhigh w=0.5u l={{ bias.feed_length }}u

* SERIES SWITCH
Xseries RFIN RFOUT ATT_N series_body VDD VSS att4db_series
{% if kind == "divider" %}
{{ chain("body", "ATT_N", "series_body", "VSS", bias, bias) }}
{% else %}
* The body is pulled to VSS by 200 kohm, not by a device: a pull-down NMOS with its gate on ATT had its drain
* swing by 19 mV below VSS at 5 dBm, which put 1.339 V across its gate and drain at ff.
{{ x }}Mbody_on rf_bias ATT_N series_body VSS sg13_lv_nmos w=1u l=0.13u ng=1
{{ x }}Rbody_off series_body VSS VSS rhigh w=0.5u l=61.6u
{% endif %}

* T ARMS
{{ rppd("s1", "RFIN", "arm_in", rs) }}
{{ x }}L1 arm_in mid VSS inductor w={{ ls.w }}u s={{ ls.s }}u d={{ ls.d }}u nr_r=1
{{ x }}L2 mid arm_out VSS inductor w={{ ls.w }}u s={{ ls.s }}u d={{ ls.d }}u nr_r=1
{{ rppd("s2", "arm_out", "RFOUT", rs) }}

* SHUNT ARM
{% if kind == "divider" %}
{{ rppd("p", "mid", "block", rp) }}
{{ x }}Cblock block island cap_cmim w={{ dc_block.w }}u l={{ dc_block.l }}u
{% else %}
{{ rppd("p", "mid", "island", rp) }}
{% endif %}
{% set body = "VSS" if kind == "divider" else "rf_bias" %}
{% for bit in trim.bits %}
{% set above = "island" if loop.first else "tap" ~ loop.index0 %}
{% set below = "tap" ~ loop.index %}
{{ rppd("t" ~ loop.index0, above, below, bit) }}
Xtrim{{ loop.index0 }} {{ above }} {{ below }} TRIM{{ loop.index0 }} {{ body }} VDD VSS att4db_trim
{% endfor %}
{% if kind == "divider" %}
Xshunt tap{{ trim.bits | length }} VSS ATT VSS VDD VSS att4db_shunt

* ISLAND BIAS
{{ chain("island", "ATT_N", "island_bias", "VSS", {"top": 1, "bottom": 1}, bias) }}
{{ x }}Risland island_bias island VSS rhigh w=0.5u l={{ bias.feed_length }}u
{% else %}
Xshunt tap{{ trim.bits | length }} foot ATT rf_bias VDD VSS att4db_shunt
{{ x }}Cblock foot VSS cap_cmim w={{ dc_block.w }}u l={{ dc_block.l }}u
{{ x }}Rfoot rf_bias foot VSS rhigh w=0.5u l={{ bias.feed_length }}u
{% endif %}
.ends {{ name }}
