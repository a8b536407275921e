## Eq. (1)

`lodestep.theory` writes the compensation network of Fig. 1(e) of "Ultra wideband CMOS digital T-type
attenuator with low phase errors" (section 2) as an lcapy netlist, takes V(load) from lcapy's circuit algebra, and
shows with sympy that the phase of V(load)/E equals the letter's Eq. (1) (the derived numerator and denominator are
the letter's times Z0 (Ron2 + Rp)). The same ideal network, rendered from `templates/eq1_ac.sp.j2`, was run
in ngspice at Rs = 11.3 ohm, Rp = 95 ohm, Ron2 = 8 ohm:

{{ eq1 }}

Only omega Ls enters the phase, so 15 GHz at 20 pH and 5 GHz at 60 pH agree. The T pad values come from
the same network's match and loss conditions, and are the duals of the Pi formulas in section 3.1 of
"Phase shifters and attenuators implementation for active transmitter signal cancellation in the
receiving path for SDR".
