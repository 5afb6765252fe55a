Reference and tail bias slow after a supply ramp
================================================

In the startup testbench (supply from 0 V to its corner value in 100 ns, clock running) the first cut made 6 errors at tt and 4 at ss_cold among the decisions counted from 20 ns after the ramp. The constant-gm reference can only run once the supply clears about 1.5 V at ss_cold, so it starts near the end of the ramp. Two things then took too long:

- The start-up device let go at about 15 % of the reference current, because its pull-up (MSU) was a single DAC unit of 0.42 µA. The reference then crawled up on its own loop, whose devices run at the low current density of M1 with L = 1 µm.
- The preamp tail gate (40 tail fingers) was charged by a 2.9 µA diode, a time constant near 25 ns.

MSU is now five DAC units and MST is W = 1 µm, so the kick lasts until the reference is near its current, and the tail diode is four copies of the reference (about 10 µA at tt). With these changes the forced zero-current start took 10.5 to 20.7 ns over the five corners (startup_forced_time). After the later cascoded reference it takes 13.6 to 34.4 ns.

Even so, the reference cannot be running before the supply is nearly up at ss_cold, so the startup testbench counts the 20 decisions from 50 ns after the supply reaches its final value. The datasheet gives this as the start-up time for that ramp alone.
