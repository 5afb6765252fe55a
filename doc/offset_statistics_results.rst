Written by sweeps/record.py offset from a run on commit 061576c. The trip point at code 32 before trim (decide testbench, tt) has a standard deviation of 5.86 mV over 100 fixed-seed mismatch samples.
