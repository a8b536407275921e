## Corners of the design point

The design point in `lodestep/design_point.toml`, whose RF level is {{ level_text }}:

{{ point }}

It is run at the five corners of the specification and at {{ crossings | length }} crossings, each with every code, with its own
capacitor corner and with cap bcs. The crossings are:
{% for corner in crossings %}{{ corner.name }} ({{ corner.process }}, {{ corner.vdd }} V, {{ corner.temp }} C, res {{ corner.res }}, cap {{ corner.cap }}){{ ", " if not loop.last else "." }}{% endfor %}

Each row below is at the corner's own code, the one that centres its step best on 4 dB; the phase is the
worse of the corner's own caps and cap bcs.

{{ chosen_corners }}

The untrimmed spread of the step's centre is {{ "%.3f" | format(spread) }} dB, against {{ sizing.SPREAD_LSBS }} LSB of
{{ "%.3f" | format(sizing.SPREAD_LSBS * lsb) }} dB. The step with each code:

{{ codes }}

{% if failures %}
The design point misses these schematic budgets (section Candidates, Method): {{ failures | join("; ") }}.
{% else %}
Every schematic budget of section Candidates, Method, closes at every corner and crossing.
{% endif %}
{% set wide = rows.values() | selectattr("phase_err_25g_max_deg", "gt", 1.0) | list %}
{% set untrimmed_low = rows.values() | map(attribute="untrimmed_min_db") | min %}
{% set untrimmed_high = rows.values() | map(attribute="untrimmed_max_db") | max %}
{% set untrimmed_in = untrimmed_low >= 3.75 and untrimmed_high <= 4.25 %}

Of the stretch rows, the phase error over 5 to 25 GHz {% if wide %}exceeds 1 deg at {{ wide | length }} of the
{{ rows | length }} corners and crossings (up to {{ "%.2f" | format(worst("phase_err_25g_max_deg", "max")[1]) }} deg at {{ worst("phase_err_25g_max_deg", "max")[0] }}){% else %}stays within 1 deg at every corner and crossing{% endif %}. With the
power-on code at every corner the step runs from {{ "%.2f" | format(untrimmed_low) }} to {{ "%.2f" | format(untrimmed_high) }} dB over 5 to 20 GHz, {{ "inside" if untrimmed_in else "outside" }} 3.75 to 4.25 dB{% if untrimmed_in %}, at the schematic level and without mismatch{% endif %}.

With both loops shorted and each corner's code, the phase error over 5 to 20 GHz at cap bcs is
{% for name, phase in bare.items() %}{{ "%.2f" | format(phase) }} deg at {{ name }}{{ ", " if not loop.last else "." }}{% endfor %}

{% if bare.values() | min > 3.0 %}
The phase row therefore catches a shorted Ls at every locked corner.
{% else %}
The phase row does not catch a shorted Ls at every locked corner.
{% endif %}

![step and phase at the design point]({{ picture }})
