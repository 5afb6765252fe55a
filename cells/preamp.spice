.subckt preamp inp inn outp outn fbp fbn vtail vload vsink vcg vdd vss

* tail
XMT src vtail vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=46 m=46 ; 46 copies of the bias diode, about 150 uA at tt

* input pair
* M1 with gate inn drains into xp, so outp - outn follows inp - inn.
XM1p xp inn src vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.6 nf=20 ad=29 as=29 pd=25.8 ps=25.8 ; L=0.6 lifts the common source about 0.14 V over L=0.35, the room M1 lacked at fs and 125 C
XM1n xn inp src vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.6 nf=20 ad=29 as=29 pd=25.8 ps=25.8 ; matched to XM1p

* common gate
XM2p outp vcg xp vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; lvt keeps vcg below vdd at ss_cold
XM2n outn vcg xn vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; lvt keeps vcg below vdd at ss_cold

* loads
* the load carries the M2 current, the summing-node sink and the whole dac current, which one output sinks
* at codes 0 and 63. long fingers halve the load's share of the output noise at the same drain area.
XMLp outp vload vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=14 m=14 ; 14 copies of the bias diode, about 65 uA at tt, so a side that carries the whole dac current still slews up on about 27 uA
XMLn outn vload vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=14 m=14 ; 14 copies of the bias diode, about 65 uA at tt, so a side that carries the whole dac current still slews up on about 27 uA

* summing node sinks
* the load less the sink less the dac's full current leaves Mf about 14 uA with M1 off and the dac on its side.
* at 5 uA the starved side recovered too slowly after a full-scale input at code 0 and ss_hot.
XMSp xp vsink vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=24 m=24 ; 24 ibias fingers, about 12 uA, so Mf keeps about 14 uA when its side carries no M1 current and the whole dac current
XMSn xn vsink vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=24 m=24 ; 24 ibias fingers, about 12 uA, so Mf keeps about 14 uA when its side carries no M1 current and the whole dac current

* shunt feedback
* the Mf gates are ports, joined to the outputs in the top cell, so that preamp_loop can break the loop there.
* a wide Mf has a small saturation voltage and leaves most of the gain to RS, which holds over temperature.
* the regular threshold keeps the outputs high enough for M2, which an lvt Mf of this width put in triode cold.
XMfp xp fbp sfp vss sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; short, so its gate loads the output little
XMfn xn fbn sfn vss sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; short, so its gate loads the output little

* Mf degeneration
* RS is the same poly as RB in bias, so the part gm1 x RS of the gain holds over process and temperature.
XRSp sfp vss vss sky130_fd_pr__res_high_po W=1.41 L=7.5 ; about 1.9 k, most of the gain at tt
XRSn sfn vss vss sky130_fd_pr__res_high_po W=1.41 L=7.5 ; about 1.9 k, most of the gain at tt

.ends preamp
