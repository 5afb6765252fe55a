Trim testbench traps in ngspice and d_cosim
===========================================

These were met while bringing up the trim testbench, first on a scratch stand-in of the comparator and then on the transistor chain.

- In the ngspice control language, ``>`` and ``<`` in a ``let`` line are output redirection. ``let b = x > 0.9`` wrote a file named ``0.9`` and left ``x`` unchanged, which would have driven the held trim pins to 3.24 V. Comparisons use ``gt`` and ``lt``.
- Icarus runs once per ngspice process under d_cosim. An ``op`` before the transient used it up and the transient then saw no ports, and every later analysis reloaded it until it failed after about 63 reloads ("Too many module paths specified"). The testbench therefore uses three processes (noise, search, trip points), and checks that the preamp output at code 32 is the same in all three, which shows that they drew the same mismatch.
- With d_cosim present, the transient stalled when the steps of the seeded noise sources fell on the clock's breakpoints (at 70 ns or 545 ns, depending on the seed). The noise steps now fall 0.3 ns after each clock edge.
- A ``.save`` line stops ``.noise`` from keeping its output ("no data saved for Noise analysis"), so only the transient decks save nodes.
- signoff runs ngspice with its own ``.spiceinit`` (through ``SPICE_USERINIT_DIR``). A deck from a run folder rerun by hand without it drew a different mismatch (13.5 mV against -2.1 mV at sample 2), so runs are reproduced with that variable set.
- Each transient of the trip search stops a little later than the one before, so that a plot left over from a failed run shows as a stop time that does not match. With 1 ps between stops and the latch extracted, the transient that stopped at 11.03 ns ended in "Timestep too small" with 2.5e-23 s left, in all 12 samples of the CI run, and the trim testbench gave no value. The stops now step by 20 ps and wrap after 1 ns, before the next sampling edge. A rerun of the failing sample with these stops finished every transient.
