Trim DAC cascodes in triode at 1.62 V
=====================================

In the first cut of the NMOS trim DAC on the preamplifier outputs, the cascode gate came from a cascode replica on an lvt diode, which put the unit drains at 0.5 to 0.63 V, and the switches were nfet_01v8. An on switch with its gate at vdd holds its source, the cascode drain, at vdd less its own gate-source voltage, which body effect raises. At 1.62 V that left the cascode drains at 0.6 to 0.7 V, and preamp_margins on the schematic found the cascodes inside triode at ss_cold (102 mV), fs, 1.62 V, -40 C (120 mV), fs, 1.62 V, 125 C (90 mV) and ss_hot (73 mV).

The units need far less than that drain voltage, since they had 450 to 590 mV of margin. The cascode replica now sits on a res_high_po of 95 µm, which sets the unit drains at 0.25 to 0.43 V, and the switches are nfet_01v8_lvt. The cascodes have at least 205 mV of margin and the units at least 118 mV, at the five corners and the nine crossings.
