Written by sweeps/record.py offset from a run on commit 43794e0. The trip point at code 32 before trim (trip_code testbench, tt) has a standard deviation of 2.41 mV over 100 fixed-seed mismatch samples.
