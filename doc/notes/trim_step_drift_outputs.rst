Trim step drift with the DAC on the outputs
===========================================

With the trim DAC moved from the summing nodes to the preamplifier outputs, the trim step at tt rose by 24 % from -40 to 125 C in a static trip search in a scratch deck (the loaded preamp with its input driven to null the output), against the 10 % that a code held over temperature allows. With the summing nodes on their new reference it still rose by 18 %, and with the units on the ibias diode, before the change below, trim_range gave 1.118 mV at -40 C and 1.255 mV at 125 C (+12 %). There were three causes:

- A current sunk at an output reaches the summing node through M2, and part of it is lost in the conductance there, so the trim referred to the input is I_u (1 + g_x/gm2)/gm1. M2's transconductance falls by a third from -40 to 125 C and M1's output conductance rises, and the factor went from 1.08 to 1.11.
- I_u came from ibias through an nmos mirror, the load diode and three load fingers into an nmos unit diode. The mirrors' drain voltages differ, and the unit current rose by 4 % over the range, then 2.5 % more because the units work at 0.3 V of drain voltage and their diode at 0.65 V.
- gm1 follows 1/RB, which rises with temperature, and fell by 7 %.

The units now mirror the ibias diode directly (15 unit fingers), and MNS takes a share of the reference current, 2.2 µA at tt and rising with temperature, out of ibias ahead of the diode. The unit then falls as gm1 does. trim_range at tt gives a step of 1.042 mV at -40 C, 1.039 mV at 27 C and 1.076 mV at 125 C (+3.3 %), and 24.4 mV of range up and 25.4 mV down at ff_cold, the narrowest corner.
