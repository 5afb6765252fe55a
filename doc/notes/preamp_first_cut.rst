Preamplifier first-cut failures
===============================

These were met while sizing the first cut of preamp and bias in scratch decks and in the preamp_ac testbench.

- With the bodies of M1 on their common source, M1 entered triode at ff_hot. The bodies now go to vdd, and the body effect raises the common source by about 0.1 V.
- A regular nfet_01v8 for M2 needed vcg above vdd at ss_cold. M2 and its replica in bias are nfet_01v8_lvt.
- The gain spread over corners was about 6.6 dB with Mf alone. A res_high_po in the source of each Mf makes the gain about gm1 (1/gmf + RS), and with gm1 following the constant-gm reference the spread fell to about 3 dB.
- Multi-finger trim_dac units (W = 4, nf = 4) fell into a broken model bin and changed the current a finger. Every unit is one W = 1, L = 2 finger, the same device as its bias diode.
