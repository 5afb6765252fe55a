.subckt latch inp inn clk sb rb vdd vss

* input pair and tail
xm1 ds inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.5 um2 for about 5 mV of offset sigma, and wide because its current also limits regeneration at ss_cold
xm2 dr inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched to xm1
xm0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide so the tail node stays under 0.1 V and the pair keeps its headroom

* kickback cancellation
* each pmos gate is an input and its channel forms when clk rises, so it returns to the preamp about the charge
* that the input pair draws as the tail and drains fall. the unequal dac load at the end codes turned that
* charge into about 20 mV of differential preamp output during regeneration.
* the drawn clk wiring beside the input columns adds to the returned charge, so these stay at 4 um. at 8 um
* the trip point moved 7.7 mV at ff_hot with one source 50 % weaker, against 2.9 mV now.
xm19 clk inp clk vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; minimum length, overlap charge follows the pair over the corners
xm20 clk inn clk vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
xm3 out_s out_r ds vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 mV at the input per mV of threshold, long enough to keep its share near 1.5 mV
xm4 out_r out_s dr vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 out_s out_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum length, as it turns on late (0.02 mV at the input per mV) and length here slows ss_cold most
xm6 out_r out_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
xm7 out_s clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets the outputs within the clock low time
xm8 out_r clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 ds clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the memory of the last decision
xm10 dr clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21 tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a floating tail kept the level of the last large input and moved the threshold, two fingers about tail

* output buffers
* two inverters a side isolate the regenerating nodes from the sr latch, whose input load follows its stored state and gave about 0.4 mV of hysteresis
xm11 mid_s out_s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, equal load on both regenerating nodes
xm12 mid_s out_s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm13 mid_r out_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 mid_r out_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm15 sb mid_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the nand inputs and the wire
xm16 sb mid_s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm17 rb mid_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm18 rb mid_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends latch
