* rf_switch at {{ corner.name }}, RF level {{ '%.4g' % level }} VDD: on resistance, off capacitance and junction loading at {{ '%.4g' % (freq / 1e9) }} GHz
{% from "nodesets.j2" import nodesets %}
{% include "corner.spice.j2" %}
.include {{ cell }}
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlevel level 0 {{ '%.6g' % rf }}

* SERIES SWITCH ON, DRAIN DRIVEN
von drive_on level dc 0 ac 1
xon drive_on sense_on high level vdd 0 rf_switch
vsense_on sense_on level 0

* SERIES SWITCH OFF, DRAIN DRIVEN
voff drive_off level dc 0 ac 1
xoff drive_off sense_off 0 0 vdd 0 rf_switch
vsense_off sense_off level 0

* SERIES SWITCH ON, BOTH ENDS DRIVEN
vload drive_load level dc 0 ac 1
xload drive_load drive_load high level vdd 0 rf_switch

* SHUNT SWITCH ON, SOURCE ON VSS
vshunt drive_shunt 0 dc 0 ac 1
xshunt drive_shunt sense_shunt high 0 vdd 0 rf_switch
vsense_shunt sense_shunt 0 0

* SHUNT SWITCH OFF, DRAIN DRIVEN AT THE ISLAND LEVEL
vhalf half 0 {{ '%.6g' % (corner.vdd / 2) }}
vshunt_off drive_shunt_off half dc 0 ac 1
xshunt_off drive_shunt_off 0 0 0 vdd 0 rf_switch

* TRIM SWITCH OFF, BOTH ENDS DRIVEN AT THE ISLAND LEVEL
vtrim_off drive_trim_off half dc 0 ac 1
xtrim_off drive_trim_off drive_trim_off 0 0 vdd 0 rf_switch

{{ nodesets(boxes) -}}
.control
set num_threads=1
op
{% for node in printed %}
echo "{{ node }} = $&v({{ node }})"
{% endfor %}
ac lin 1 {{ freq }} {{ freq }}
let omega = 2 * pi * {{ freq }}
* series elements from the current that leaves the source terminal
let y_on = i(vsense_on)
let y_off = i(vsense_off)
let y_load = -i(vload)
let y_shunt = i(vsense_shunt)
let y_shunt_off = -i(vshunt_off)
let y_trim_off = -i(vtrim_off)
let ron = real(1 / y_on)
let lon = imag(1 / y_on) / omega
let coff = imag(y_off) / omega
let cload = imag(y_load) / omega
let rshunt = real(1 / y_shunt)
let cshunt = imag(y_shunt_off) / omega
let ctrim = imag(y_trim_off) / omega
echo "ron = $&ron"
echo "lon = $&lon"
echo "coff = $&coff"
echo "cload = $&cload"
echo "rshunt = $&rshunt"
echo "cshunt = $&cshunt"
echo "ctrim = $&ctrim"
.endc
.end
