Trim step drifted 32 % over temperature
=======================================

After the second cut, trim_range at tt gave an up range of 31.2 mV at -40 C and 41.2 mV at 125 C, so a code trimmed at 27 C would have been held with a third more correction when hot. The trim testbench's worst held offset was 2.99 mV against the 3 mV limit. Scratch operating points and static trip searches showed three causes:

- A DAC current into an output reaches the input as I_u (1 + g_x/gm2)/gm1, where g_x is the conductance at the summing node. The factor rose from 1.07 at -40 C to 1.15 at 125 C at tt (1.31 at ff_hot), because the summing-node bias from a fixed current in RX rose with temperature and left M1 with 0.19 V across it when hot.
- An ideal constant-gm reference lets gm1 follow 1/RB, about -9 % over the range.
- The reference devices had been moved to L = 1 µm, so they no longer matched M1 (L = 0.35 µm) and gm1 stopped tracking.

MA and MB are now M1 fingers, with PMOS cascodes that hold the drain-source voltage of MB equal to that of MA, which removes the drain-induced barrier lowering that had pushed the reference to L = 1 µm. The summing node is set by an nfet_01v8 diode in place of RX, so it falls when hot and keeps M1 saturated. A tail finger subtracts from the current of the DAC diode, so I_u falls slightly as the loss through M2 rises. The step now moves +2.2 % from -40 to 125 C at tt and -0.7 % at ff (trim_range with --at temp=-40,125), and the worst held offset of the 12 samples fell to 1.47 mV.

The start-up device pulled the new cascode gate, and with one reference copy in XMSD it stayed half on at ss_cold and took 0.45 µA from the reference. XMSD is now three reference copies.
