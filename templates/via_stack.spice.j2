{% set x = "" if cdl else "X" %}
.subckt {{ cell }} {{ ports | join(" ") }}
{{ x }}R1 A B VSS rppd w={{ width }}u l={{ length }}u
.ends {{ cell }}
