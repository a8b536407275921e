{% macro rppd(name, plus, minus, resistor) %}
{% for index in range(resistor.segments) %}
XR{{ name }}_{{ index }} {{ plus }} {{ minus }} VSS rppd w={{ resistor.width }}u l={{ resistor.length }}u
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
XR{{ name }}{{ index }} {{ nodes[index] }} {{ nodes[index + 1] }} VSS rppd w={{ unit.unit_width }}u l={{ unit.unit_length }}u
{% endfor %}
{% endmacro %}
{{ series }}
{{ shunt }}
{{ trim_cell }}
.subckt att4db_bit RFIN RFOUT ATT ATT_N TRIM0 TRIM1 VDD VSS

* RF BIAS
{{ chain("bias", "VDD", "rf_bias", "VSS", bias, bias) }}
XCbias rf_bias VSS cap_cmim w={{ bias.decoupling[0] }}u l={{ bias.decoupling[1] }}u
XRfin rf_bias RFIN VSS rhigh w=0.5u l={{ bias.feed_length }}u
XRfout rf_bias RFOUT VSS rhigh w=0.5u l={{ bias.feed_length }}u

* SERIES SWITCH
Xseries RFIN RFOUT ATT_N series_body VDD VSS att4db_series
{{ chain("body", "ATT_N", "series_body", "VSS", bias, bias) }}

* T ARMS
{{ rppd("s1", "RFIN", "arm_in", rs) }}
XL1 arm_in mid VSS inductor w={{ ls.w }}u s={{ ls.s }}u d={{ ls.d }}u nr_r=1
XL2 mid arm_out VSS inductor w={{ ls.w }}u s={{ ls.s }}u d={{ ls.d }}u nr_r=1
{{ rppd("s2", "arm_out", "RFOUT", rs) }}

* SHUNT ARM
{{ rppd("p", "mid", "block", rp) }}
XCblock block island cap_cmim w={{ dc_block.w }}u l={{ dc_block.l }}u
{% for bit in trim.bits %}
{% set above = "island" if loop.first else "tap" ~ loop.index0 %}
{% set below = "tap" ~ loop.index %}
{{ rppd("t" ~ loop.index0, above, below, bit) }}
Xtrim{{ loop.index0 }} {{ above }} {{ below }} TRIM{{ loop.index0 }} VSS VDD VSS att4db_trim
{% endfor %}
Xshunt tap{{ trim.bits | length }} VSS ATT VSS VDD VSS att4db_shunt

* ISLAND BIAS
{{ chain("island", "ATT_N", "island_bias", "VSS", {"top": 1, "bottom": 1}, bias) }}
XRisland island_bias island VSS rhigh w=0.5u l={{ bias.feed_length }}u
.ends att4db_bit
