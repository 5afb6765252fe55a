.subckt track_hold vinp vinn vcm_p vcm_n track track_b trim_en hp hn vdd vss

* mode select
xm1 trim_en_b trim_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 trim_en_b trim_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch gate steering
* transmission gates pass track straight to the active switch gates, so the switches open one gate delay after clk rises
xm3 gate_in trim_en_b track vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fast fall into two switch gates
xm4 gate_in trim_en track vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 gate_in trim_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the idle pair off
xm6 gate_cm trim_en track vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm7 gate_cm trim_en_b track vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8 gate_cm trim_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sampling switches
xm9 vinp gate_in hp vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; r_on for tau under 0.25 ns at ss_hot
xm10 vinn gate_in hn vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm11 vcm_p gate_cm hp vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; same as the input pair so both modes settle alike
xm12 vcm_n gate_cm hn vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* charge injection dummies
xm13 hp track_b hp vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; half size takes back half the channel charge
xm14 hn track_b hn vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* hold capacitors
* the top plate is on the held node and the bottom plate on vss, which shorts the bottom-plate parasitic
xc1 hp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 76 fF beside the preamp gate
xc2 hn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* wire loads
c1 hp vss 3f ; top plate and its via stack
c2 hn vss 3f
c3 gate_in vss 2f
c4 gate_cm vss 2f
c5 trim_en_b vss 0.5f

.ends track_hold
