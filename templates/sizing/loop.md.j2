## Mismatch of the replica loop

The loop holds each 5 um replica finger at the resistance of a string of {{ point.loop.reference }} Rs-sized rppd units. Each
finger and each string hangs from VDD through its own rppd top resistor, and the error amplifier drives the
RF level until the bridge balances. The drop across a finger is then the string's share of VDD less the RF
level, a resistor ratio, and it stays near 40 mV over the corners because the gate drive does. The
replica carries no RF, so its p-well is tied to its source, which removes the isolbox false point of
the earlier loop. An offset of the amplifier moves the RF level and every switch with it, which is
what the loop's sizes below are for.

The earlier loop, with PMOS branch sources and one finger at 18.7 mV, gave a step centre sigma of
0.195 dB at tt (make mc, 300 samples) and 0.244 dB at ss_cold (30 samples), against {{ loop_sigma }} dB.

The attempts below are applied in order, each on top of the one before, on the design point's
switches. Every locked corner runs the loop's operating point, its loop gain in both states and a
start-up from 0 V. Where all of them run, {{ loop_samples }} Monte Carlo samples (seeds 1 to {{ loop_samples }}) at tt and ss_cold
give the sigma of the RF level and of the step's centre, each with its process's code from
`calibration/trim_codes.csv`, and the same seeds with only the loop, the switches or the passives left free
give the step's shares at tt. The area estimate is four times the device areas; the loop as drawn is in
section Area. An attempt counts when every corner runs, the phase margin is at least 45 deg, and the step
centre's sigma is at most {{ loop_sigma }} dB at both corners. The last attempt is the design point's loop, and
its full breakdown is in doc/mismatch.md (make mismatch).

{{ loop_attempts }}
