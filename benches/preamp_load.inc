* preamp as in use: own bias, trim_dac at its code on the outputs, the latch at the start of its evaluation
* and the top cell's wire loads. op and on join fbp and fbn to close the loop.
.subckt loaded_preamp ip in op on fbp fbn t5 t4 t3 t2 t1 t0 vdd vss
iib vdd ib 10u
xb ib vtail vload vcasc vcg vdd vss bias
xp ip in op on fbp fbn vtail vload ib vcg vdd vss preamp
xd t5 t4 t3 t2 t1 t0 vss op on ib vcasc vdd vss trim_dac
xl op on vdd sb rb vdd vss latch

* latch clocked with its integrating nodes still at vdd, so its input pair and the kickback
* devices load the outputs as they do when the decision starts
vpins vdd xl.out_s 0
vpinr vdd xl.out_r 0

* top cell wire loads
cip ip vss 2f
cin in vss 2f
cop op vss 4f
con on vss 4f
cdp op vss 4f
cdn on vss 4f
ctail vtail vss 2f
cload vload vss 2f
ccasc vcasc vss 2f
cib ib vss 4f
ccg vcg vss 2f
.ends loaded_preamp
