.subckt bias ibias vtail vload vcasc vcg vdd vss

* ibias diode
* a dac unit of trim_dac is one finger of this diode at 1.1 um, so I_u is a fixed share of ibias while gm1 follows 1/RB.
* RB rises with temperature and gm1 falls about 7 % from -40 to 125 C, and the loss through M2 from the
* outputs grows, so MNS takes a share of the reference current, which rises with temperature, out of ibias
* ahead of the diode. the unit then falls with gm1 and the step holds within about 3 %.
XMNS ibias nb vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; about 2.2 uA at tt
XMNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=15 m=15 ; I_u about 0.5 uA at tt

* load diode
XMNL vload ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9 ; 4.6 uA
XMPL vload vload vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; the preamp load finger

* dac cascode gate
* the unit drains sit near 0.3 V, which leaves the cascodes room under switches that are saturated at 1.62 V.
XMPK vcasc vload vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; one load finger
XMKC vcasc vcasc nk vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the dac cascode current density
XRK nk vss vss sky130_fd_pr__res_high_po W=0.5 L=95
XCK vcasc vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; about 50 fF, filters the noise of MPK and MKC

* common gate bias
* the room for the summing nodes lies below M1's common source and M2's output, which move with the pmos
* and the nmos corner, and above Mf's source and saturation voltage. MR is two M1 fingers with its gate at
* vss, so its source sits one M1 gate-source drop above vss. at the hot corners, where M1 is short of
* room, MR conducts and pulls vxr toward the pmos corner. cold it is off and vxr is set by the tail share
* in RY, which the resistor corner does not move.
XMPC vcg vtail vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 ; two tail fingers, 6.6 uA at tt
XM2R vcg vcg vxr vss sky130_fd_pr__nfet_01v8_lvt W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; near the M2 current density
XRX vxr vr vss sky130_fd_pr__res_high_po W=0.5 L=90
XRY vxr vss vss sky130_fd_pr__res_high_po W=0.5 L=160
XMR vss vss vr vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.6 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* constant-gm reference
* MA is a replica of one M1 and runs at its current density, so gm1 follows 1/RB. MCD copies the branch
* current out of na, so MA carries 2 I. MCB is four times MCD, which holds the drain of MB one reference
* drop below na and gives MB the drain-source voltage of MA.
* the pair sets I through about 50 mV of gate voltage difference, so its threshold mismatch moves the
* tail directly. the reference runs at a quarter of the tail current, not a tenth, so that the pair and
* the nmos mirrors are large enough for a gain sigma of about 0.23 dB at ss_cold.
XMA na na vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.6 nf=20 ad=29 as=29 pd=205.8 ps=205.8 ; an M1 replica at 2 I
XMB nbx na nr nr sky130_fd_pr__pfet_01v8_lvt W=400 L=0.6 nf=40 ad=58 as=58 pd=411.6 ps=411.6 ; twice MA at I, own well
XRB vdd nr vss sky130_fd_pr__res_high_po W=0.69 L=4.5 ; gm1 near 1 mS at tt
XMCB nb vc nbx vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=0.6 nf=40 ad=58 as=58 pd=411.6 ps=411.6
XMCD vc vc na vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=0.6 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
XMNC vc nb vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNA na nb vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNBB nb nb vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail diode
XMNT vtail nb vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; one reference copy, about 34 uA at tt
XMPT vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10 ; ten tail fingers

* start-up
* with the reference off, nb is low, MSD is off and MSU holds ns high, so MST pulls vc down. that turns
* on MCD and MCB, and MA and MB follow. MSD has three reference copies against about 1.4 uA from MSU,
* so ns is released well before the reference reaches its current. with a single copy MST stayed
* half on at ss_cold and took 0.45 uA from the reference.
XMSU ns vload vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a long copy of the load finger
XMSD ns nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMST vc ns vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off in operation

* wire loads
cna na vss 1f
cnb nb vss 1f
cnr nr vss 1f
cnbx nbx vss 1f
cvc vc vss 1f
cvxr vxr vss 1f
cvr vr vss 1f
cns ns vss 1f
cnk nk vss 1f

.ends bias
