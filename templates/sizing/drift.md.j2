## Drift at the design point

Each process is run over temperature and supply with every code, as for the candidates (section
Candidates, Drift inside a process), with the design point's RF level.

{{ final_drift }}

{{ final_centres }}

![step centre inside each process, design point]({{ picture }})

The worst residue is {{ "%.3f" | format(worst.residue_db) }} dB at {{ worst.process }}, against the plan's {{ drift.ALLOCATION_DB }} dB.
