Half unit not a half
====================

The trim search saw trim_en move the trip point by 0.94 mV at one mismatch sample, against half a step (0.54 mV then). The half-unit source was one finger of doubled length, about 0.48 of a unit, and it loaded only one output, so the latch kickback added about a third of a step in one mode. The half unit is now two unit fingers in series with an idle copy on the opposite output, so both outputs carry the same DAC capacitance in either mode. Without mismatch the shift is 0.48 to 0.51 of a step over the corners, and the vcm switches of track_hold add 0.004 mV.
