{% set x = "" if cdl else "X" %}
.subckt {{ cell }} {{ ports | join(" ") }}
{{ x }}R1 A mid VSS rppd w={{ width }}u l={{ length }}u
{{ x }}R2 mid B VSS rppd w={{ width }}u l={{ length }}u
.ends {{ cell }}
