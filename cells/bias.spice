.subckt bias ibias vtail vload vdac vsink vcg vdd vss

* ibias diode
* vsk joins the ibias and vsink pins, which every instance of the block wires apart.
vsk ibias vsink 0
XMNB vsink vsink vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 ; 2.5 uA a finger, the finger of every nmos mirror

* load diode
XMNL vload vsink vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 ; 5 uA
XMPL vload vload vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the preamp load finger

* dac unit diode
XMND vdac vsink vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 ; 5 uA
XMPD vdac vdac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12 ; 12 dac unit fingers, I_u = 5 uA / 12

* common gate bias
* vcg sits one M2 gate-source drop above 5 uA x RX, which puts the summing nodes near 0.58 V at tt.
XMPC vcg vload vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA
XM2R vcg vcg vxr vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; M2 current density
XRX vxr vss vss sky130_fd_pr__res_high_po W=0.35 L=120 ; about 110 k

* constant-gm reference
* MA and MB have L = 1 to avoid the drain-induced barrier lowering of MB, which at L = 0.35 widened the spread of
* gm1 over the corners from 1.6 to 2 times. M1 runs at the current density of MA, so gm1 follows 1/RB.
XMA na na vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit
XMB nb na nr nr sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; 4 units, own well
XRB vdd nr vss sky130_fd_pr__res_high_po W=0.69 L=70 ; sets gm1 near 0.9 mS at tt
XMNA na nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNBB nb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail diode
XMNT vtail nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 ; four copies of the reference, about 11.6 uA at tt
XMPT vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 ; four tail fingers

* start-up
* With the reference off, nb is low, MSD is off and MSU holds ns high, so MST pulls na down. Once the
* reference runs, MSD pulls ns low and MST turns off.
XMSU ns vdac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5 ; five dac units, so the kick lasts until the reference is near its current
XMSD ns nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the reference nmos finger
XMST na ns vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off in operation

* wire loads
cna na vss 1f
cnb nb vss 1f
cnr nr vss 1f
cvxr vxr vss 1f
cns ns vss 1f

.ends bias
