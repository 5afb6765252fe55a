Trim DAC layout: well taps and via notches
==========================================

The first layout of trim_dac matched its schematic but failed DRC in both decks.

Magic reported 24 places where P-diffusion lay more than 15 µm from an N-tap (LU.3), all in the middle of the source array. The array was tapped only by the ring round it, and its centre fingers are about 20 µm from the ring. An N-tap line now runs through every routing channel of the array, joined to the ring at both ends and to each vdd source leg that crosses it. Every channel has its line at the same place, so each unit finger sees the same surroundings.

Both decks also found metal1 and metal2 spacing errors under 0.14 µm at the source straps of the switch pairs and at the jog that takes each first inverter's output to its metal1 line. The via pads were wider than the 0.23 µm and 0.26 µm straps and left notches beside them. These straps are now drawn as wide as the via pads (0.36 µm).
