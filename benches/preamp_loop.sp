preamp_loop: loop gain of the shunt feedback, broken at the Mf gates
.include ../cells/comparator.spice
.include preamp_load.inc

* code 32, loaded as in use, inputs at 0.5 V through 250 ohm
vdd vdd 0 {vdd}
vcm vcm 0 0.5
vhi hi 0 {vdd}
rsp vcm ip 250
rsn vcm in 250
xc ip in op on fbp fbn hi 0 0 0 0 0 vdd 0 loaded_preamp

* differential voltage injection between each output and its Mf gate
vfbp op fbp dc 0 ac 1
vfbn on fbn dc 0 ac 1 180
.control
set num_threads=1
op
ac dec 50 1e6 1e11

let t = -(v(op) - v(on)) / (v(fbp) - v(fbn))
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
.endc
.end
