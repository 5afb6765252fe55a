Trim range after the gain changes
=================================

The trim step is 2 I_u/gm1 at the input. Raising the tail current by about 18 % for bandwidth raised gm1 by the same share, and trim_range at ff_hot fell from 22.0 mV to 19.3 mV up and 20.0 mV down, under the 20 mV limit. Moving the DAC to the summing nodes then removed the loss through M2 that the step had included, and the range fell again to 18.3 mV. The tail finger that had subtracted from the DAC diode current, added earlier to offset that loss when hot, now made the step fall by 7 % from -40 to 125 C.

The subtracting finger is gone, so the DAC diode takes a fixed 15 µA from ibias, and it is 27 unit fingers in place of 36, which makes I_u about 0.55 µA at tt.
