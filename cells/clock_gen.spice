.subckt clock_gen clk track track_b latch_clk vdd vss

* clock inverse
xm1 clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* non-overlapping track phases
xm3 track_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; series pair, slow rise is harmless
xm4 track track_b track_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5 track clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; pulls the switch gates down at the clk edge
xm6 track track_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 track_b_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives both dummy gates
xm8 track_b track track_b_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9 track_b clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 track_b track vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch clock delay
* the chain uses the preamplifier's device flavours so that t_d tracks its settling over corners
xm11 delay1 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long l sets the stage delay
xm12 delay1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm13 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm15 delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16 delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm17 delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18 delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch clock gate
* the nand lets latch_clk fall with clk, so only the rising edge is delayed
xm19 latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm20 latch_n delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21 latch_n delay4 latch_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm22 latch_s clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm23 latch_clk latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch tail and precharge gates
xm24 latch_clk latch_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
c1 clk_n vss 1f
c2 track_p vss 0.5f
c3 track_b_p vss 0.5f
c4 delay1 vss 1f
c5 delay2 vss 1f
c6 delay3 vss 1f
c7 delay4 vss 1f
c8 latch_n vss 1f
c9 latch_s vss 0.2f

.ends clock_gen
