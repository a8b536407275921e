{% set x = "" if cdl else "X" %}
.subckt {{ cell }} {{ ports | join(" ") }}
{{ x }}C1 A B cap_cmim w={{ w }}u l={{ l }}u
.ends {{ cell }}
