.subckt bias ibias vtail vload vdac vcg vdd vss

* ibias diode
XMNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 ; 2.5 uA a finger, the finger of the ibias mirrors

* load diode
XMNL vload ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 ; 5 uA
XMPL vload vload vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.6 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; the preamp load finger

* dac unit diode
* I_u is a fixed share of ibias while gm1 follows 1/RB, so the step I_u/gm1 moves with the resistor corner
* and little with temperature.
XMND vdac ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6 ; 15 uA
XMPD vdac vdac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=27 m=27 ; 27 dac units, I_u about 0.55 uA at tt

* common gate bias
* the summing nodes sit one XMD gate-source drop above vss, which falls when hot and keeps M1 out of
* triode at the hot corners. A resistor here rises instead.
XMPC vcg vload vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.6 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 5 uA
XM2R vcg vcg vxr vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; near the M2 current density
XMD vxr vxr vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion, summing nodes near 0.58 V at tt

* constant-gm reference
* MA is a replica of one M1 and runs at its current density, so gm1 follows 1/RB. MCD copies the branch
* current out of na, so MA carries 2 I. MCB is four times MCD, which holds the drain of MB one reference
* drop below na and gives MB the drain-source voltage of MA.
* the pair sets I through about 50 mV of gate voltage difference, so its threshold mismatch moves the
* tail directly. the reference runs at a quarter of the tail current, not a tenth, so that the pair and
* the nmos mirrors are large enough for a gain sigma of about 0.23 dB at ss_cold.
XMA na na vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=20 ad=29 as=29 pd=205.8 ps=205.8 ; an M1 replica at 2 I
XMB nbx na nr nr sky130_fd_pr__pfet_01v8_lvt W=400 L=0.35 nf=40 ad=58 as=58 pd=411.6 ps=411.6 ; twice MA at I, own well
XRB vdd nr vss sky130_fd_pr__res_high_po W=0.69 L=4.5 ; gm1 near 0.95 mS at tt
XMCB nb vc nbx vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=0.35 nf=40 ad=58 as=58 pd=411.6 ps=411.6
XMCD vc vc na vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=0.35 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
XMNC vc nb vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNA na nb vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNBB nb nb vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail diode
XMNT vtail nb vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; one reference copy, about 30 uA at tt
XMPT vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10 ; ten tail fingers

* start-up
* with the reference off, nb is low, MSD is off and MSU holds ns high, so MST pulls vc down. that turns
* on MCD and MCB, and MA and MB follow. MSD has three reference copies against about 1.7 uA from MSU,
* so ns is released well before the reference reaches its current. with a single copy MST stayed
* half on at ss_cold and took 0.45 uA from the reference.
XMSU ns vdac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5 ; five dac units
XMSD ns nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMST vc ns vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off in operation

* wire loads
cna na vss 1f
cnb nb vss 1f
cnr nr vss 1f
cnbx nbx vss 1f
cvc vc vss 1f
cvxr vxr vss 1f
cns ns vss 1f

.ends bias
