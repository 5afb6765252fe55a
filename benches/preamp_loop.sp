preamp_loop: loop gain of the shunt feedback, broken at the Mf gates, at codes 0, 32 and 63
.include ../cells/comparator.spice
.include preamp_load.inc

* loaded as in use, inputs at 0.5 V through 250 ohm, one copy a code
vdd vdd 0 {vdd}
vcm vcm 0 0.5
vhi hi 0 {vdd}
rsp0 vcm ip0 250
rsn0 vcm in0 250
xc0 ip0 in0 op0 on0 fbp0 fbn0 0 0 0 0 0 0 vdd 0 loaded_preamp
rsp1 vcm ip1 250
rsn1 vcm in1 250
xc1 ip1 in1 op1 on1 fbp1 fbn1 hi 0 0 0 0 0 vdd 0 loaded_preamp
rsp2 vcm ip2 250
rsn2 vcm in2 250
xc2 ip2 in2 op2 on2 fbp2 fbn2 hi hi hi hi hi hi vdd 0 loaded_preamp

* differential voltage injection between each output and its Mf gate
vfbp0 op0 fbp0 dc 0 ac 1
vfbn0 on0 fbn0 dc 0 ac 1 180
vfbp1 op1 fbp1 dc 0 ac 1
vfbn1 on1 fbn1 dc 0 ac 1 180
vfbp2 op2 fbp2 dc 0 ac 1
vfbn2 on2 fbn2 dc 0 ac 1 180
.control
set num_threads=1
op
ac dec 50 1e6 1e11

foreach copy 0 1 2
  let code = 32*$copy - floor($copy/2)
  echo "code $&code:"
  let t = -(v(op{$copy}) - v(on{$copy})) / (v(fbp{$copy}) - v(fbn{$copy}))
  let tdb = db(t)
  let ph = cph(t)*180/pi
  let n = length(tdb)
  let lag = ph[0] - ph

  * a loop that is positive at low frequency loses another 180 deg
  let neg = 0
  if real(t[0]) < 0
    let neg = 1
  end

  * unity crossing
  let i = 1
  let fc = -1
  let pm = 0
  while i < n
    if tdb[i] <= 0
      if tdb[i-1] > 0
        if fc < 0
          let x = tdb[i-1]/(tdb[i-1]-tdb[i])
          let lagc = lag[i-1] + x*(lag[i]-lag[i-1])
          let fc = real(frequency[i-1] + x*(frequency[i]-frequency[i-1]))
          let pm = 180 - lagc - 180*neg
        end
      end
    end
    let i = i + 1
  end

  * 180 deg crossing
  let i = 1
  let f180 = -1
  let gm = 0
  while i < n
    if lag[i] >= 180
      if lag[i-1] < 180
        if f180 < 0
          let x = (180-lag[i-1])/(lag[i]-lag[i-1])
          let f180 = real(frequency[i-1] + x*(frequency[i]-frequency[i-1]))
          let gm = -(tdb[i-1] + x*(tdb[i]-tdb[i-1]))
        end
      end
    end
    let i = i + 1
  end

  let t0 = tdb[0]
  let fcm = fc/1e6
  echo "loop_gain_lf_db = $&t0"
  if fc > 0
    echo "unity_mhz = $&fcm"
    echo "phase_margin_deg = $&pm"
  else
    echo "preamp_loop: the loop gain never crosses 1, so no phase margin"
  end
  if f180 > 0
    echo "gain_margin_db = $&gm"
  end
end
.endc
.end
