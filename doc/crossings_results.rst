Written by sweeps/record.py crossings from a run on commit 061576c. Each row is the worst figure at that crossing, on the netlists named in its status.

signoff sim exited non-zero at: ff_hot_low_vdd, sf_hot, fs_hot.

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
     - 3565 ps
     - at least 0
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Supply power at 200 MS/s
     - 0.91478 mW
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
     - 37.047 mV
     - at least 20
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 38.156 mV
     - at least 20
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Preamplifier differential gain
     - 11.394 dB
     - at least 9
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Preamplifier -3 dB bandwidth
     - 718 MHz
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
     - 80.032 deg
     - at least 45
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.41141 mV rms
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
     - 19.138 ns
     - at most 100
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 11.045 dB
     - at least 9
     - met on the schematic
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high passives
     - Smallest drain-source voltage above saturation of M1, M2 and Mf, codes 0, 32 and 63
     - 124.97 mV
     - at least 0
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
     - 3815 ps
     - at least 0
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Supply power at 200 MS/s
     - 1.0398 mW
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
     - 29.312 mV
     - at least 20
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 30.266 mV
     - at least 20
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Preamplifier differential gain
     - 12.659 dB
     - at least 9
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Preamplifier -3 dB bandwidth
     - 568.17 MHz
     - at least 400
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Preamplifier gain peaking above its low-frequency gain
     - 0 dB
     - at most 1
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Phase margin of the active shunt feedback loop
     - 90.993 deg
     - at least 45
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.41093 mV rms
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
     - 13.017 ns
     - at most 100
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 12.227 dB
     - at least 9
     - met on the schematic
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, low passives
     - Smallest drain-source voltage above saturation of M1, M2 and Mf, codes 0, 32 and 63
     - -19.998 mV
     - at least 0
     - missed on the schematic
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
     - 3695 ps
     - at least 0
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Supply power at 200 MS/s
     - 0.81358 mW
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
     - 28.562 mV
     - at least 20
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 29.438 mV
     - at least 20
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Preamplifier differential gain
     - 11.198 dB
     - at least 9
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Preamplifier -3 dB bandwidth
     - 911.04 MHz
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
     - 80.311 deg
     - at least 45
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.41093 mV rms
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
     - 16.228 ns
     - at most 100
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 10.902 dB
     - at least 9
     - met on the schematic
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low passives
     - Smallest drain-source voltage above saturation of M1, M2 and Mf, codes 0, 32 and 63
     - 157.22 mV
     - at least 0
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
     - 3305 ps
     - at least 0
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Supply power at 200 MS/s
     - 0.94869 mW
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
     - 30.969 mV
     - at least 20
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 31.953 mV
     - at least 20
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Preamplifier differential gain
     - 12.539 dB
     - at least 9
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Preamplifier -3 dB bandwidth
     - 701.17 MHz
     - at least 400
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Preamplifier gain peaking above its low-frequency gain
     - 0.1307 dB
     - at most 1
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Phase margin of the active shunt feedback loop
     - 76.457 deg
     - at least 45
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.42087 mV rms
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
     - 18.961 ns
     - at most 100
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 12.3 dB
     - at least 9
     - met on the schematic
   * - ss_hot_low_passives
     - ss, 1.62 V, 125 C, low passives
     - Smallest drain-source voltage above saturation of M1, M2 and Mf, codes 0, 32 and 63
     - 58.521 mV
     - at least 0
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
     - 4060 ps
     - at least 0
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Supply power at 200 MS/s
     - 0.94429 mW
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
     - 34.5 mV
     - at least 20
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 35.516 mV
     - at least 20
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Preamplifier differential gain
     - 11.556 dB
     - at least 9
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Preamplifier -3 dB bandwidth
     - 670.87 MHz
     - at least 400
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Preamplifier gain peaking above its low-frequency gain
     - 0 dB
     - at most 1
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Phase margin of the active shunt feedback loop
     - 84.407 deg
     - at least 45
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.38889 mV rms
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
     - 15.25 ns
     - at most 100
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 11.209 dB
     - at least 9
     - met on the schematic
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, high passives
     - Smallest drain-source voltage above saturation of M1, M2 and Mf, codes 0, 32 and 63
     - 158.99 mV
     - at least 0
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
     - 3585 ps
     - at least 0
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Supply power at 200 MS/s
     - 0.84379 mW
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
     - 36.031 mV
     - at least 20
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 37.156 mV
     - at least 20
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Preamplifier differential gain
     - 12.53 dB
     - at least 9
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Preamplifier -3 dB bandwidth
     - 576.33 MHz
     - at least 400
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Preamplifier gain peaking above its low-frequency gain
     - 0.00699 dB
     - at most 1
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Phase margin of the active shunt feedback loop
     - 80 deg
     - at least 45
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.42264 mV rms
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
     - 19.284 ns
     - at most 100
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 12.24 dB
     - at least 9
     - met on the schematic
   * - sf_hot
     - sf, 1.62 V, 125 C
     - Smallest drain-source voltage above saturation of M1, M2 and Mf, codes 0, 32 and 63
     - -28.449 mV
     - at least 0
     - missed on the schematic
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
     - 3315 ps
     - at least 0
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Supply power at 200 MS/s
     - 0.70194 mW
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
     - 36.328 mV
     - at least 20
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 37.453 mV
     - at least 20
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Preamplifier differential gain
     - 10.618 dB
     - at least 9
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Preamplifier -3 dB bandwidth
     - 818.52 MHz
     - at least 400
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Preamplifier gain peaking above its low-frequency gain
     - 0.00459 dB
     - at most 1
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Phase margin of the active shunt feedback loop
     - 77.856 deg
     - at least 45
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.42264 mV rms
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
     - 24.333 ns
     - at most 100
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 10.26 dB
     - at least 9
     - met on the schematic
   * - sf_cold
     - sf, 1.62 V, -40 C
     - Smallest drain-source voltage above saturation of M1, M2 and Mf, codes 0, 32 and 63
     - 147.53 mV
     - at least 0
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
     - 3575 ps
     - at least 0
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Supply power at 200 MS/s
     - 1.0162 mW
     - at most 1.5
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Wrong decisions on the same sequence at 250 MS/s
     - 2 errors
     - at most 0
     - missed on the schematic (stretch)
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Input-referred trip-point shift from the untrimmed code to the top code
     - 36.609 mV
     - at least 20
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 37.828 mV
     - at least 20
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Preamplifier differential gain
     - 10.484 dB
     - at least 9
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Preamplifier -3 dB bandwidth
     - 364.25 MHz
     - at least 400
     - missed on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Preamplifier gain peaking above its low-frequency gain
     - 0 dB
     - at most 1
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Phase margin of the active shunt feedback loop
     - 105.42 deg
     - at least 45
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.49858 mV rms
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
     - 13.421 ns
     - at most 100
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 9.4274 dB
     - at least 9
     - met on the schematic
   * - fs_hot
     - fs, 1.62 V, 125 C
     - Smallest drain-source voltage above saturation of M1, M2 and Mf, codes 0, 32 and 63
     - -67.788 mV
     - at least 0
     - missed on the schematic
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
     - 3315 ps
     - at least 0
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Supply power at 200 MS/s
     - 0.76158 mW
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
     - 32.516 mV
     - at least 20
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Input-referred trip-point shift from the untrimmed code to the bottom code, magnitude
     - 33.5 mV
     - at least 20
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Preamplifier differential gain
     - 11.242 dB
     - at least 9
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Preamplifier -3 dB bandwidth
     - 794.66 MHz
     - at least 400
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Preamplifier gain peaking above its low-frequency gain
     - 0 dB
     - at most 1
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Phase margin of the active shunt feedback loop
     - 80.702 deg
     - at least 45
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Input-referred noise at 125 C: sampled kT/C, preamplifier, latch through the preamplifier gain
     - 0.49858 mV rms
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
     - 18.331 ns
     - at most 100
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Preamplifier gain over 12 mismatch samples of the preamp and its bias
     - 10.932 dB
     - at least 9
     - met on the schematic
   * - fs_cold
     - fs, 1.62 V, -40 C
     - Smallest drain-source voltage above saturation of M1, M2 and Mf, codes 0, 32 and 63
     - 151.21 mV
     - at least 0
     - met on the schematic
