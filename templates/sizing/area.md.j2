## Area

Each block is drawn by its own generator at the design point's sizes, and the MIMs and the loop markers
from their drawn sizes. The replica loop is its own drawn cell (att4db_loop), with its replicas in their
guard rings.

{{ area }}

The blocks cover {{ "%.0f" | format(area_total) }} um2 of the {{ "%.0f" | format(core[0] * core[1]) }} um2 core ({{ "%.0f" | format(100 * area_total / (core[0] * core[1])) }}%),
before routing, the guard rings of the switches and the free metal around each loop. The bit as drawn whole
(att4db_bit) is {{ "%.1f" | format(bit[0]) }} x {{ "%.1f" | format(bit[1]) }} um against the core's {{ "%g" | format(core[0]) }} x {{ "%g" | format(core[1]) }} um.
