.subckt preamp inp inn outp outn fbp fbn xp xn vtail vload vsink vcg vdd vss

* tail
XMT src vtail vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=40 m=40 ; 40 copies of the bias diode, about 120 uA at tt

* input pair
* M1 with gate inn drains into xp, so outp - outn follows inp - inn. the summing nodes are ports
* because trim_dac injects there.
XM1p xp inn src vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=20 ad=29 as=29 pd=25.8 ps=25.8 ; large for matching, gate about 130 fF
XM1n xn inp src vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=20 ad=29 as=29 pd=25.8 ps=25.8 ; large for matching, gate about 130 fF

* common gate
XM2p outp vcg xp vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; lvt keeps vcg below vdd at ss_cold
XM2n outn vcg xn vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; lvt keeps vcg below vdd at ss_cold

* loads
XMLp outp vload vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.6 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=8 m=8 ; 8 copies of the bias diode, 40 uA, short so the output carries little drain
XMLn outn vload vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.6 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=8 m=8 ; 8 copies of the bias diode, 40 uA, short so the output carries little drain

* summing node sinks
* the sink stays 10 uA below the load, so Mf keeps current with M1 off and no DAC current on its side.
* at 5 uA the starved side recovered too slowly after a full-scale input at code 0 and ss_hot.
XMSp xp vsink vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12 ; 12 bias fingers, 30 uA
XMSn xn vsink vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12 ; 12 bias fingers, 30 uA

* shunt feedback
* the Mf gates are ports, joined to the outputs in the top cell, so that preamp_loop can break the loop there
XMfp xp fbp sfp vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; L for matching, W for headroom at ff_hot
XMfn xn fbn sfn vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; L for matching, W for headroom at ff_hot

* Mf degeneration
* RS is the same poly as RB in bias, so the part gm1 x RS of the gain holds over process and temperature.
XRSp sfp vss vss sky130_fd_pr__res_high_po W=1.41 L=8 ; about 2 k, half the gain at tt
XRSn sfn vss vss sky130_fd_pr__res_high_po W=1.41 L=8 ; about 2 k, half the gain at tt

* output capacitors
* with the DAC on the summing nodes the outputs carry only the latch, and the bandwidth nearly doubled to
* about 900 MHz at ss_hot, with 0.6 dB of peaking and the noise bandwidth to match. a small MIM on each
* output trades that surplus for noise and damping.
XCp outp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; about 20 fF
XCn outn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3

.ends preamp
