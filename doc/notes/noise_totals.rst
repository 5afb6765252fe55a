Integrated noise read as a power
================================

The first noise testbench took the square root of onoise_total and reported 15.5 mV of sampled noise. ngspice gives the integrated totals as rms volts, not as V², so the square root was wrong. The testbench now uses onoise_total directly, and the sampled part reads 0.24 mV at tt and 125 C, close to the 0.2 mV expected from kT/C of about 280 fF a side.
