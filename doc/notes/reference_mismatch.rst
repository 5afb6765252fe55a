Reference mismatch in the preamplifier gain
===========================================

With 12 mismatch samples at ss_cold, preamp_ac read a gain of 7.65 to 10.20 dB (sigma 0.70 dB) against the 9 dB limit. The constant-gm reference sets its current through about 50 mV of gate voltage difference between MA (W = 20 µm) and MB (W = 40 µm), and the NMOS mirrors that return the branch currents were W = L = 2 µm, so the threshold mismatch of either moved the tail current by several percent. The gain follows the tail current through gm1 × RS.

Widening MA and MB tenfold at the same current lowered the sigma only to 0.56 dB and moved the nominal gain from 9.4 to 7.5 dB, because the pair then ran deeper in weak inversion and the reference drop shrank. Enlarging the NMOS mirrors alone gave 0.55 dB. The reference now runs at ten times its former current, so MA is a full replica of one M1 (W = 200 µm, 20 fingers) at M1's current density, MB is twice MA, the mirrors are W = 20 µm and L = 2 µm, and RB is a tenth as long. A single reference copy feeds ten tail-diode fingers. The gain sigma at ss_cold fell to 0.27 dB, and the row preamp_gain_mismatch holds it over 12 samples. The reference costs about 0.15 mW more at tt.
