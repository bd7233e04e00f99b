* Voltage-loop probe of the regulator core, broken between VOUT and VSENSE

* ISENSE sits on VOUT, so the current loop stays closed around the break
vin vin 0 {vdd}
vref vref 0 0.6
xdut vin vout 0 vref vsense vout verdrop_ldo_core
xcl vout 0 verdrop_cload cload={cload}
iload vout 0 {iload}

* Series voltage and shunt current at the break, one of them at a time (appendix A of the thesis)
.param vinj=0 iinj=0
vz vsense vout dc 0 ac {vinj}
iz 0 vsense dc 0 ac {iinj}

.options noopiter gminsteps=0 rshunt=1e13

.control
* 20 points a decade from 100 Hz to 1 GHz hold the phase near each crossing within a degree
alterparam vinj=1
alterparam iinj=0
reset
ac dec 20 100 1g
let tv = -v(vout) / v(vsense)
set vplot = $curplot
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 100 1g
let ti = i(vz) / (1 - i(vz))
let tv = {$vplot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi

* margin at the last falling 0 dB crossing, folded into -180 to 180 degrees
meas ac dc_gain_db find tdb at=100
meas ac ugf_hz when tdb=0 fall=last
meas ac ph_ugf find tph at=ugf_hz
let pm = 180 + ph_ugf
let pm_deg = pm - 360 * floor((pm + 180) / 360)
echo "pm_deg = $&pm_deg"

* every -180 degree crossing of the unwrapped phase, with the loop gain there
let n = length(tph)
let k = 1
let count = 0
let gm_db = 1000
let conditional = 0
while k < n
  let a = tph[k - 1] + 180
  let b = tph[k] + 180
  let turns_a = floor(a / 360)
  let turns_b = floor(b / 360)
  if turns_a ne turns_b
    let f = frequency[k]
    let g = tdb[k]
    let count = count + 1
    echo "cross180_hz_$&count = $&f"
    echo "cross180_db_$&count = $&g"
    let distance = abs(g)
    let gm_db = distance * (distance lt gm_db) + gm_db * (distance ge gm_db)
    if (g gt 0) and (real(f) lt real(ugf_hz))
      let conditional = conditional + 1
    end
  end
  let k = k + 1
end
echo "crossings_180 = $&count"
echo "gm_db = $&gm_db"
echo "conditional = $&conditional"
.endc
.end
