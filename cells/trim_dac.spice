.subckt trim_dac trim5 trim4 trim3 trim2 trim1 trim0 trim_en outp outn vdac vcasc vdd vss

* a unit is a finger of the ibias diode in bias widened to 1.1 um, so it carries about 10 % more than a
* diode finger, for the trim range at ff_cold. bit k is one device of 2^k fingers, so the ratios hold and
* the kit scales the mismatch of each bit by its area. fingers drawn with nf fall in other model bins and
* are avoided. a high bit sinks its current from outp, which raises the trip point.
* each bit's switch pair sits on its cascode drain, so the outputs carry only the switches and that node,
* and the array stays behind the cascode. the on switch runs in triode at 1.8 V and saturated at 1.62 V
* with slow nmos, where it holds the cascode drain near 0.7 V. preamp_margins reads every cascode and unit
* at codes 0, 32 and 63.

* each bit also has an idle copy of its cascode drain and switch pair, switched the other way, so both
* outputs carry the same switch capacitance at every code. without them the latch kickback on the
* unequal capacitance moved the trip point against the bit currents, and bit 0 moved it by 0.02 mV of
* its 0.84 mV step at ff_cold.

* bit 0
XNI0a t0b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0a t0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI0b t0 t0b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0b t0 t0b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU0 c0 vdac vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; unit
XMC0 d0 vcasc c0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP0 outp t0 d0 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN0 outn t0b d0 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCE0 e0 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off
XSPE0 outp t0b e0 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNE0 outn t0 e0 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
XNI1a t1b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1a t1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI1b t1 t1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1b t1 t1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU1 c1 vdac vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 mult=2 m=2
XMC1 d1 vcasc c1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1 outp t1 d1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1 outn t1b d1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCE1 e1 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPE1 outp t1b e1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNE1 outn t1 e1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XNI2a t2b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2a t2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI2b t2 t2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2b t2 t2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU2 c2 vdac vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 mult=4 m=4
XMC2 d2 vcasc c2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP2 outp t2 d2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2 outn t2b d2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCE2 e2 vss vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSPE2 outp t2b e2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNE2 outn t2 e2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XNI3a t3b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3a t3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI3b t3 t3b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3b t3 t3b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU3 c3 vdac vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 mult=8 m=8
XMC3 d3 vcasc c3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 outp t3 d3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3 outn t3b d3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCE3 e3 vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPE3 outp t3b e3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNE3 outn t3 e3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4
XNI4a t4b trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI4a t4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI4b t4 t4b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI4b t4 t4b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU4 c4 vdac vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 mult=16 m=16
XMC4 d4 vcasc c4 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP4 outp t4 d4 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSN4 outn t4b d4 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMCE4 e4 vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPE4 outp t4b e4 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSNE4 outn t4 e4 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* bit 5
XNI5a t5b trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI5a t5b trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI5b t5 t5b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI5b t5 t5b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU5 c5 vdac vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 mult=32 m=32
XMC5 d5 vcasc c5 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascodes scale with the bit from bit 2
XSP5 outp t5 d5 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; lvt for the cascode's room at 1.62 V
XSN5 outn t5b d5 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMCE5 e5 vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPE5 outp t5b e5 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSNE5 outn t5 e5 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* half unit
* it sinks from outn while trim_en is high, so the search sees the trip point half a step lower and rounds.
XNIea enb trim_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIea enb trim_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIeb en enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIeb en enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMUHa chm vdac vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; two unit fingers in series, close to I_u / 2
XMUHb ch vdac chm vss sky130_fd_pr__nfet_01v8 W=1.1 L=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMCH dh vcasc ch vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNH outn en dh vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPH outp enb dh vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half unit dummy
* an idle copy of the half unit always sits on the other output, so both outputs carry the same dac
* capacitance in either mode. without it the latch kickback on the imbalance added about a third to
* the half step in a run at tt.
XMCD dd vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off
XSND outn enb dd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPD outp en dd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim_dac
