## Candidates

The candidates are sized with the RF level from an rppd divider at VDD/2 and VDD/3, and the better level is
then held against the drift inside a process. The RF level of the chosen design is {{ level_text }}.
{% if counting %}
A die is trimmed once, and at {{ level_name }} the step drifts by up to {{ "%.2f" | format(base_worst.spread_db) }} dB inside one process over
temperature and supply. The plan's levers were taken in order, and the {{ counting.name }} (lever {{ tried | length }}) is the first that
counts, so it sets the design point.
{% endif %}
{% if level_name != "VDD/2" %}

Mid-rail does not close. At VDD/2 M1 has only VDD/2 of gate drive, so at ss_cold it needs about
{{ "%.0f" | format(results["VDD/2"].best.w1_least) }} um to hold its share of the reference loss, and no candidate at that level closes the
budgets below. Both levels' tables are given.
{% endif %}

### Device data

`lodestep.sizing.characterise` runs the rf_switch cell (W = 200 um, 40 fingers, with its isolbox and
resistors) at 10 GHz at each locked corner and RF level, and scales to one um of width. The series
switch is biased as M1 (gate at VDD, channel and body at the RF level when on, gate and body at 0 when
off), the shunt as M2 (source on VSS). The series elements come from the current out of the source
terminal, so junction loading does not enter them.

{{ devices }}

### Method

The closed form gives the first cut, and the kit's models then fix it at tt and at every corner:

- Rs and the shunt resistance are a matched T pad for 4 dB plus the reference state's loss, since the
  step is measured against that state.
- W1 must hold M1's share of the reference loss ({{ sizing.M1_LOSS_DB }} dB) at the worst corner. The least W1 is
  computed, and candidates from there up are sized.
- The DC block is the least cap_cmim from {{ "%g" | format(sizing.MIN_BLOCK * 1e12) }} pF up whose lag at 5 GHz, at cap bcs, stays
  within {{ sizing.BLOCK_PHASE_DEG }} deg in the ideal network of `lodestep.sizing`.
- Rp is found by secant steps at tt, so that the power-on code centres the step on 4 dB.
- The untrimmed spread over the five corners and the {{ crossings | length }} crossings sets the LSB target
  ({{ sizing.LSB_MARGIN }} times a third of the spread, since the trim switches weaken at ss). Each segment drops by its
  weight of the LSB when its switch shorts it, and the drops are scaled until the codes step by the
  target at tt. The spread is then measured again with the sized segments, and the LSB is set anew
  while the spread exceeds three of them.
- Ls is the loop size, of those the model carries, with the least worst phase error at every corner
  and crossing, each with its own code and the DC block at cap bcs.
- Each candidate is then run at every corner and crossing, with every code, and with its own
  capacitor corner and with cap bcs.

The corner's code is the one that centres its step best on 4 dB. The crossings are listed in section
Corners of the design point. The schematic is held to the plan's allocations, less what extraction,
mismatch and margin keep back:

| row | specification | schematic budget |
|---|---|---|
| step with the corner's code | 4.0 +- 0.5 dB | 4.0 +- {{ sizing.STEP_WINDOW_DB }} dB (slope and trim residue) |
| reference loss | 3.0 dB | {{ sizing.IL_REF_DB }} dB (M1, shunt arm off loading, isolbox and ports) |
| phase error, 5 to 20 GHz | 3 deg | {{ sizing.PHASE_DEG }} deg, DC block at cap bcs |
| return loss | 10 dB | {{ sizing.RETURN_LOSS_DB }} dB |
| untrimmed spread | | at most {{ sizing.SPREAD_LSBS }} LSB |

The margin in the candidate tables is the least of each figure's distance to its budget over the
budget itself.

{% for name in results %}
### RF level {{ name }}

{{ candidates[name] }}

{% endfor %}
{% for name, picture in pictures.items() %}
![step and phase at {{ name }}]({{ picture }})

{% endfor %}
### Drift inside a process

A die is trimmed once, with the one code of its process, so the trim cannot follow the step over
temperature and supply. Each process (MOS, resistor and capacitor corner) is run at {{ drift.TEMPS | map("int") | join(", ") }} C and
{{ drift.SUPPLIES | join(", ") }} V with every code. The process's code is the one that keeps every one of its points
nearest 4 dB. The residue is half the largest step from that code to a neighbouring code plus half the
spread of the centre, against the plan's {{ drift.ALLOCATION_DB }} dB.

At the {{ level_name }} candidate:

{{ base_drift }}

{{ base_centres }}

![step centre inside each process, {{ level_name }} candidate]({{ drift_picture }})

{% if base_worst.residue_db > drift.ALLOCATION_DB %}
The residue reaches {{ "%.3f" | format(base_worst.residue_db) }} dB at {{ base_worst.process }}. Supply moves the step most, since every switch's gate drive
follows VDD. The shunt arm's switches (M2 and the trim switch that is on) have their channel at 0 V and
their gate at VDD, and they make up much of the shunt resistance, so a lever on M1 alone leaves most
of the drift.
{% endif %}

### Levers

The plan's levers were sized in order by the same method and measured over the drift grid. The wider
M1 keeps the candidate's M2 and trim switches. The other two give the shunt arm's switches M1's gate
drive, which is less than the full VDD, so each is sized with M2 at {{ shared_shunt | join(", ") }} um and trim
switches at {{ shared_trim | join(" and ") }} um, and of the candidates that close every budget the one with the least
residue is kept. A lever counts only when every schematic budget holds at every corner and crossing and
the residue fits.

{{ attempts }}

{% if not counting %}
{% set sized = tried | selectattr("results") | list %}
No lever counts{% if sized %}. The least residue of a lever is {{ "%.3f" | format(sized | map(attribute="worst.residue_db") | min) }} dB{% endif %}, and the design point
stays the {{ level_name }} candidate.

{% endif %}
### Chosen candidate

The chosen candidate is written to `lodestep/design_point.toml`, and `cells/att4db_bit.spice` is rendered
from it. Against its closed form:

{{ point }}

Ls over the loop sizes:

{{ ls }}

The two loops are {{ "%g" | format(clearance) }} um apart, where their mutual inductance stays under 2% of Ls, so it is kept
out of the model. Adding or removing it in each arm of the ideal network moves the phase by at most
{{ "%.2f" | format(mutual_deg) }} deg over 5 to 20 GHz.
{% for name in corners if name != level_name or counting %}

### Corners at {{ name }}, best candidate

{{ corners[name] }}
{% endfor %}
