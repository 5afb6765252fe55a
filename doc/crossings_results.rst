Written by sweeps/record.py crossings from a run on commit 43794e0 with uncommitted changes. Each row is the worst figure at that crossing, on the netlists named in its status.

signoff sim exited non-zero at: sf_cold.

.. list-table::
   :header-rows: 1
   :widths: 14 20 34 12 12 16

   * - Crossing
     - Process, supply, temperature
     - Row
     - Worst
     - Limit
     - Status
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s, typical corner
     - 0 errors
     - at most 0
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s
     - 0 errors
     - at most 0
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Time left between the output settling and the next sampling edge, worst decision
     - 3945 ps
     - at least 0
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Supply power at 200 MS/s
     - 1.0109 mW
     - at most 1.5
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Wrong decisions on the same sequence at 250 MS/s
     - 0 errors
     - at most 0
     - met on the schematic (stretch)
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Input-referred trip-point shift from the untrimmed code to the top code
     - 38.062 mV
     - at least 20
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 39.031 mV
     - at least 20
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Preamplifier differential gain
     - 11.086 dB
     - at least 9
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Preamplifier -3 dB bandwidth
     - 465.45 MHz
     - at least 400
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Preamplifier gain peaking above its low-frequency gain
     - 0 dB
     - at most 1
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Phase margin of the active shunt feedback loop
     - 93.1 deg
     - at least 45
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.38835 mV rms
     - at most 0.6
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - The decision sequence with the trim code at 0, where the summing-node sink must not starve Mf at full scale
     - 0 errors
     - at most 0
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - The decision sequence with the trim code at 63
     - 0 errors
     - at most 0
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Wrong decisions after the reference starts from its forced zero-current state at full supply, clock stopped
     - 0 errors
     - at most 0
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Time for the preamplifier tail gate to leave vdd by 0.3 V from the forced zero-current state, before the clock starts at 100 ns
     - 25.242 ns
     - at most 100
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 10.409 dB
     - at least 9
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Smallest drain-source voltage above saturation of M1, M2, Mf, the summing-node sinks and the loads, codes 0, 32 and 63
     - 212.27 mV
     - at least 50
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s, typical corner
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Time left between the output settling and the next sampling edge, worst decision
     - 3805 ps
     - at least 0
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Supply power at 200 MS/s
     - 1.033 mW
     - at most 1.5
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Wrong decisions on the same sequence at 250 MS/s
     - 0 errors
     - at most 0
     - met on the schematic (stretch)
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Input-referred trip-point shift from the untrimmed code to the top code
     - 27.562 mV
     - at least 20
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 28.484 mV
     - at least 20
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Preamplifier differential gain
     - 10.624 dB
     - at least 9
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Preamplifier -3 dB bandwidth
     - 513.23 MHz
     - at least 400
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Preamplifier gain peaking above its low-frequency gain
     - 9e-05 dB
     - at most 1
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Phase margin of the active shunt feedback loop
     - 82.406 deg
     - at least 45
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.41909 mV rms
     - at most 0.6
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - The decision sequence with the trim code at 0, where the summing-node sink must not starve Mf at full scale
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - The decision sequence with the trim code at 63
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Wrong decisions after the reference starts from its forced zero-current state at full supply, clock stopped
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Time for the preamplifier tail gate to leave vdd by 0.3 V from the forced zero-current state, before the clock starts at 100 ns
     - 18.677 ns
     - at most 100
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 10.236 dB
     - at least 9
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Smallest drain-source voltage above saturation of M1, M2, Mf, the summing-node sinks and the loads, codes 0, 32 and 63
     - 122.12 mV
     - at least 50
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s, typical corner
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Time left between the output settling and the next sampling edge, worst decision
     - 3870 ps
     - at least 0
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Supply power at 200 MS/s
     - 0.86173 mW
     - at most 1.5
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Wrong decisions on the same sequence at 250 MS/s
     - 0 errors
     - at most 0
     - met on the schematic (stretch)
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Input-referred trip-point shift from the untrimmed code to the top code
     - 27.656 mV
     - at least 20
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 28.438 mV
     - at least 20
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Preamplifier differential gain
     - 10.525 dB
     - at least 9
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Preamplifier -3 dB bandwidth
     - 643.1 MHz
     - at least 400
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Preamplifier gain peaking above its low-frequency gain
     - 0 dB
     - at most 1
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Phase margin of the active shunt feedback loop
     - 84.451 deg
     - at least 45
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.41909 mV rms
     - at most 0.6
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - The decision sequence with the trim code at 0, where the summing-node sink must not starve Mf at full scale
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - The decision sequence with the trim code at 63
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Wrong decisions after the reference starts from its forced zero-current state at full supply, clock stopped
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Time for the preamplifier tail gate to leave vdd by 0.3 V from the forced zero-current state, before the clock starts at 100 ns
     - 22.23 ns
     - at most 100
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 9.9045 dB
     - at least 9
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Smallest drain-source voltage above saturation of M1, M2, Mf, the summing-node sinks and the loads, codes 0, 32 and 63
     - 155.9 mV
     - at least 50
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s, typical corner
     - 0 errors
     - at most 0
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s
     - 0 errors
     - at most 0
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Time left between the output settling and the next sampling edge, worst decision
     - 3370 ps
     - at least 0
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Supply power at 200 MS/s
     - 1.0154 mW
     - at most 1.5
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Wrong decisions on the same sequence at 250 MS/s
     - 0 errors
     - at most 0
     - met on the schematic (stretch)
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Input-referred trip-point shift from the untrimmed code to the top code
     - 28.234 mV
     - at least 20
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 29.109 mV
     - at least 20
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Preamplifier differential gain
     - 10.817 dB
     - at least 9
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Preamplifier -3 dB bandwidth
     - 565.51 MHz
     - at least 400
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Preamplifier gain peaking above its low-frequency gain
     - 0.07096 dB
     - at most 1
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Phase margin of the active shunt feedback loop
     - 77.441 deg
     - at least 45
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.41342 mV rms
     - at most 0.6
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - The decision sequence with the trim code at 0, where the summing-node sink must not starve Mf at full scale
     - 0 errors
     - at most 0
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - The decision sequence with the trim code at 63
     - 0 errors
     - at most 0
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Wrong decisions after the reference starts from its forced zero-current state at full supply, clock stopped
     - 0 errors
     - at most 0
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Time for the preamplifier tail gate to leave vdd by 0.3 V from the forced zero-current state, before the clock starts at 100 ns
     - 25.954 ns
     - at most 100
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 10.338 dB
     - at least 9
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Smallest drain-source voltage above saturation of M1, M2, Mf, the summing-node sinks and the loads, codes 0, 32 and 63
     - 110.28 mV
     - at least 50
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s, typical corner
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Time left between the output settling and the next sampling edge, worst decision
     - 4200 ps
     - at least 0
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Supply power at 200 MS/s
     - 1.0107 mW
     - at most 1.5
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Wrong decisions on the same sequence at 250 MS/s
     - 0 errors
     - at most 0
     - met on the schematic (stretch)
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Input-referred trip-point shift from the untrimmed code to the top code
     - 35.875 mV
     - at least 20
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 36.891 mV
     - at least 20
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Preamplifier differential gain
     - 11.133 dB
     - at least 9
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Preamplifier -3 dB bandwidth
     - 436.95 MHz
     - at least 400
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Preamplifier gain peaking above its low-frequency gain
     - 8e-05 dB
     - at most 1
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Phase margin of the active shunt feedback loop
     - 91.968 deg
     - at least 45
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.39184 mV rms
     - at most 0.6
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - The decision sequence with the trim code at 0, where the summing-node sink must not starve Mf at full scale
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - The decision sequence with the trim code at 63
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Wrong decisions after the reference starts from its forced zero-current state at full supply, clock stopped
     - 0 errors
     - at most 0
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Time for the preamplifier tail gate to leave vdd by 0.3 V from the forced zero-current state, before the clock starts at 100 ns
     - 19.156 ns
     - at most 100
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 10.47 dB
     - at least 9
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Smallest drain-source voltage above saturation of M1, M2, Mf, the summing-node sinks and the loads, codes 0, 32 and 63
     - 212.64 mV
     - at least 50
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s, typical corner
     - 0 errors
     - at most 0
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s
     - 0 errors
     - at most 0
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Time left between the output settling and the next sampling edge, worst decision
     - 3625 ps
     - at least 0
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Supply power at 200 MS/s
     - 0.89939 mW
     - at most 1.5
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Wrong decisions on the same sequence at 250 MS/s
     - 0 errors
     - at most 0
     - met on the schematic (stretch)
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Input-referred trip-point shift from the untrimmed code to the top code
     - 33.906 mV
     - at least 20
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 34.922 mV
     - at least 20
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Preamplifier differential gain
     - 10.621 dB
     - at least 9
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Preamplifier -3 dB bandwidth
     - 467.59 MHz
     - at least 400
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Preamplifier gain peaking above its low-frequency gain
     - 9e-05 dB
     - at most 1
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Phase margin of the active shunt feedback loop
     - 83.709 deg
     - at least 45
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.41353 mV rms
     - at most 0.6
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - The decision sequence with the trim code at 0, where the summing-node sink must not starve Mf at full scale
     - 0 errors
     - at most 0
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - The decision sequence with the trim code at 63
     - 0 errors
     - at most 0
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Wrong decisions after the reference starts from its forced zero-current state at full supply, clock stopped
     - 0 errors
     - at most 0
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Time for the preamplifier tail gate to leave vdd by 0.3 V from the forced zero-current state, before the clock starts at 100 ns
     - 26.657 ns
     - at most 100
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 10.117 dB
     - at least 9
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Smallest drain-source voltage above saturation of M1, M2, Mf, the summing-node sinks and the loads, codes 0, 32 and 63
     - 165.97 mV
     - at least 50
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s, typical corner
     - 0 errors
     - at most 0
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s
     - 0 errors
     - at most 0
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Time left between the output settling and the next sampling edge, worst decision
     - 3560 ps
     - at least 0
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Supply power at 200 MS/s
     - 0.72485 mW
     - at most 1.5
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Wrong decisions on the same sequence at 250 MS/s
     - 0 errors
     - at most 0
     - met on the schematic (stretch)
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Input-referred trip-point shift from the untrimmed code to the top code
     - 41.234 mV
     - at least 20
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 42.25 mV
     - at least 20
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Preamplifier differential gain
     - 9.3288 dB
     - at least 9
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Preamplifier -3 dB bandwidth
     - 551.24 MHz
     - at least 400
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Preamplifier gain peaking above its low-frequency gain
     - 0 dB
     - at most 1
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Phase margin of the active shunt feedback loop
     - 87.862 deg
     - at least 45
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.41353 mV rms
     - at most 0.6
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - The decision sequence with the trim code at 0, where the summing-node sink must not starve Mf at full scale
     - 0 errors
     - at most 0
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - The decision sequence with the trim code at 63
     - 0 errors
     - at most 0
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Wrong decisions after the reference starts from its forced zero-current state at full supply, clock stopped
     - 0 errors
     - at most 0
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Time for the preamplifier tail gate to leave vdd by 0.3 V from the forced zero-current state, before the clock starts at 100 ns
     - 43.455 ns
     - at most 100
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 8.7484 dB
     - at least 9
     - missed on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Smallest drain-source voltage above saturation of M1, M2, Mf, the summing-node sinks and the loads, codes 0, 32 and 63
     - 134.03 mV
     - at least 50
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s, typical corner
     - 0 errors
     - at most 0
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s
     - 0 errors
     - at most 0
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Time left between the output settling and the next sampling edge, worst decision
     - 3615 ps
     - at least 0
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Supply power at 200 MS/s
     - 0.97978 mW
     - at most 1.5
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Wrong decisions on the same sequence at 250 MS/s
     - 0 errors
     - at most 0
     - met on the schematic (stretch)
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Input-referred trip-point shift from the untrimmed code to the top code
     - 35.156 mV
     - at least 20
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 36.234 mV
     - at least 20
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Preamplifier differential gain
     - 10.8 dB
     - at least 9
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Preamplifier -3 dB bandwidth
     - 487.3 MHz
     - at least 400
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Preamplifier gain peaking above its low-frequency gain
     - 0 dB
     - at most 1
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Phase margin of the active shunt feedback loop
     - 82.347 deg
     - at least 45
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.44456 mV rms
     - at most 0.6
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - The decision sequence with the trim code at 0, where the summing-node sink must not starve Mf at full scale
     - 0 errors
     - at most 0
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - The decision sequence with the trim code at 63
     - 0 errors
     - at most 0
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Wrong decisions after the reference starts from its forced zero-current state at full supply, clock stopped
     - 0 errors
     - at most 0
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Time for the preamplifier tail gate to leave vdd by 0.3 V from the forced zero-current state, before the clock starts at 100 ns
     - 19.76 ns
     - at most 100
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 10.443 dB
     - at least 9
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Smallest drain-source voltage above saturation of M1, M2, Mf, the summing-node sinks and the loads, codes 0, 32 and 63
     - 90.579 mV
     - at least 50
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s, typical corner
     - 0 errors
     - at most 0
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Wrong decisions on -400 mV, +2 mV, +400 mV, -2 mV about the trip point, 200 MS/s
     - 0 errors
     - at most 0
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Time left between the output settling and the next sampling edge, worst decision
     - 3720 ps
     - at least 0
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Supply power at 200 MS/s
     - 0.81795 mW
     - at most 1.5
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Wrong decisions on the same sequence at 250 MS/s
     - 0 errors
     - at most 0
     - met on the schematic (stretch)
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Input-referred trip-point shift from the untrimmed code to the top code
     - 34.578 mV
     - at least 20
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 35.578 mV
     - at least 20
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Preamplifier differential gain
     - 10.624 dB
     - at least 9
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Preamplifier -3 dB bandwidth
     - 583.42 MHz
     - at least 400
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Preamplifier gain peaking above its low-frequency gain
     - 2e-05 dB
     - at most 1
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Phase margin of the active shunt feedback loop
     - 85.39 deg
     - at least 45
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.44456 mV rms
     - at most 0.6
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - The decision sequence with the trim code at 0, where the summing-node sink must not starve Mf at full scale
     - 0 errors
     - at most 0
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - The decision sequence with the trim code at 63
     - 0 errors
     - at most 0
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Wrong decisions after the reference starts from its forced zero-current state at full supply, clock stopped
     - 0 errors
     - at most 0
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Time for the preamplifier tail gate to leave vdd by 0.3 V from the forced zero-current state, before the clock starts at 100 ns
     - 23.851 ns
     - at most 100
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 9.992 dB
     - at least 9
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Smallest drain-source voltage above saturation of M1, M2, Mf, the summing-node sinks and the loads, codes 0, 32 and 63
     - 195.7 mV
     - at least 50
     - met on the schematic
