* preamp: CMOS active shunt feedback preamplifier (Soo 1985, section 2.3), folded.
* Per side: pfet_01v8_lvt input M1 into the summing node x, NMOS common-gate M2 (gate vcg)
* from x to the output, PMOS current-source load on the output, NMOS feedback Mf (gate on
* its own side's output, drain on x), NMOS sink on x, and a cap_mim_m3_1 on the output.
* Sign: M1 with gate inn drains into x_p, so outp - outn has the sign of inp - inn.
* KCL at x: I_M1 + I_M2 = I_sink + I_Mf, and I_M2 = I_load + I_dac(side), so with the sink
* below the load alone, I_Mf = I_M1 + (I_load - I_sink) + I_dac(side) and Mf never
* starves, even with M1 off at full scale and the side's DAC current near 0 (code 0 or 63).
* Gain about gm1/gmf with gmf taken at that current.
.subckt preamp inp inn outp outn vtail vload vsink vcg vdd vss
* tail: 40 copies of pfet_01v8 W=2 L=1 on vtail (bias diode: one at 2.5 uA), 100 uA
XMT src vtail vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=40 m=40
* input pair M1: W=200 L=0.35 (gate about 180 fF, large for matching), body on the
* common source (own n-well), gm/Id about 15 at tt
XM1p xp inn src vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=20 ad=29 as=29 pd=25.8 ps=25.8
XM1n xn inp src vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=20 ad=29 as=29 pd=25.8 ps=25.8
* common-gate M2: nfet_01v8_lvt, about 10 uA/um like its replica in bias (keeps vcg
* below vdd at ss_cold)
XM2p outp vcg xp vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2n outn vcg xn vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* loads: 8 copies of pfet_01v8 W=4 L=1 on vload (bias diode: one at 5 uA): 40 uA;
* copies (mult=m) of the diode's own device so the load/sink ratio holds over corners
XMLp outp vload vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XMLn outn vload vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
* sinks: 14 fingers nfet_01v8 W=1 L=2 on vsink (ibias diode: 4 at 10 uA): 35 uA,
* 5 uA below the load alone
XMSp xp vsink vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=14 m=14
XMSn xn vsink vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=14 m=14
* feedback Mf: nfet_01v8_lvt W=4 L=0.5 (L >= 0.5 for matching), overdrive near 0.45 V.
* vfbp and vfbn are 0 V sources in series with the Mf gates: electrically wires, used
* as current probes and as the loop-gain injection points of benches/preamp_loop.sp.
vfbp outp gfp 0
vfbn outn gfn 0
XMfp xp gfp sfp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfn xn gfn sfn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* source degeneration of Mf (res_high_po, like RB of the constant-gm reference): the gain
* is gm1 (1/gmf + RS) and gm1 follows 1/RB, so it moves little over process and temperature
XRSp sfp vss vss sky130_fd_pr__res_high_po W=1.41 L=12
XRSn sfn vss vss sky130_fd_pr__res_high_po W=1.41 L=12
* damping capacitors on the outputs, 8 fF each (bottom plate on vss); with the
* devices, DAC and latch they make about 100 fF per output
XCp outp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn outn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends preamp
