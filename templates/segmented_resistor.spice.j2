.subckt {{ cell }} {{ ports | join(' ') }}
{% for plus, minus in segments %}
{% set width, length = sizes[loop.index0] %}
{{ "R" if cdl else "xr" }}{{ loop.index }} {{ plus }} {{ minus }} VSS rppd w={{ width }}u l={{ length }}u
{% endfor %}
.ends {{ cell }}
