{% macro mos(devices, cdl=False) %}
{% for name, drain, gate, source, bulk, model, w, l, ng in devices %}
{{ "" if cdl else "X" }}{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ w }}u l={{ l }}u ng={{ ng }}
{% endfor %}
{% endmacro %}
