{% set x = "" if cdl else "X" %}
.subckt {{ cell }} D S G B VDD VSS
{# A tied switch carries no RF: its p-well is the B terminal itself, with no body resistor. #}
{% set well = "B" if tied else "well" %}
{{ x }}M1 D gate S {{ well }} sg13_lv_nmos w={{ w }}u l={{ l }}u ng={{ ng }}
{{ x }}Rg G gate VSS rhigh w={{ resistor_width }}u l={{ gate_length }}u
{% if not tied %}
{{ x }}Rb B well VSS rhigh w={{ resistor_width }}u l={{ body_length }}u
{% endif %}
{% if bypass %}
{{ x }}Rds D S VSS rhigh w={{ resistor_width }}u l={{ bypass_length }}u
{% endif %}
{{ x }}Rnbl VDD nring VSS rhigh w={{ resistor_width }}u l={{ feed_length }}u
{% if isolbox %}
{# The kit's LVS deck joins nBuLay to nothing but the isolbox, so the CDL form gives its n terminal a net of its own. #}
{{ x }}D1 {{ well }} {{ "nbulay" if cdl else "nring" }} VSS isolbox l={{ box_length }}u w={{ box_width }}u
{% endif %}
.ends {{ cell }}
