{% from "devices.j2" import mos %}
.subckt {{ cell }} {{ ports | join(" ") }}
{{ mos(devices, cdl) -}}
.ends {{ cell }}
