## Compression

A 10 GHz sine from a 50 ohm port is swept over {{ powers | map("int") | join(", ") }} dBm in one transient run per
corner and state (`lodestep.p1db`, 10 ns at each power, the fundamental by a DFT over the last ten periods).
The port's DC block is a source held at the operating point's voltage, since with a 1 uF capacitor
ngspice stopped at the first time step at ff_hot. Above {{ powers | last | int }} dBm ngspice fails to converge in the
isolbox's junction models at some corners, so the sweep ends there. Each corner runs with its process's
code from `calibration/trim_codes.csv`, as the sign-off bench does.

{{ compression }}

{% if compressed | selectattr("compressed") | list %}
The lowest input P1dB is {{ "%.1f" | format(compressed | selectattr("compressed") | map(attribute="p1db_dbm") | min) }} dBm.
{% else %}
No corner compresses by 1 dB up to {{ powers | last | int }} dBm, so the 5 dBm row closes by at least {{ ((powers | last) - 5) | int }} dB. Whether the
18 dBm stretch rows close cannot be decided with this bench.
{% endif %}
{% set over = compressed | selectattr("stress.worst.1", "gt", 1.32) | list %}
The plan's P1dB budget also holds every gate-to-source, gate-to-drain, gate-to-body and drain-to-source
voltage of a thin-oxide MOS at 1.32 V at 5 dBm.
{% if over %}
That fails in {{ over | length }} of the {{ compressed | length }} runs, at worst {{ "%.2f" | format(over | map(attribute="stress.worst.1") | max) }} V.
{% else %}
Every run holds it, with {{ "%.2f" | format(compressed | map(attribute="stress.worst.1") | max) }} V at worst. Every on switch has its channel at the RF level,
so its gate pairs start at VDD less the RF level, not at VDD.
{% endif %}
