# att4db_bit sizing

The bit is sized at the schematic level with the kit's models: rppd for Rs, Rp and the trim segments,
every switch in its isolbox with its gate, body and nBuLay feed resistors, the Ls loop's segment model,
and the cap_cmim DC block. Each section below is written by its own stage of `make study`
(`make study-NAME`), which reruns that stage alone, and names the run that made it. Every run uses
ngspice 45 with one thread per run.
