* Regulator load-step train, 0 to 5 mA and back with 100 ns edges

* The train starts from the operating point, with VIN steady and VREF ideal outside the block
vin vin 0 {vdd}
vref vref 0 0.6
xdut vin vout 0 vref verdrop_ldo
xcl vout 0 verdrop_cload cload={cload}

* Newton from the all-zero guess can land on the res_xhigh_po false branch, with ladder nodes
* at hundreds of volts. Skip it and the gmin steps, so the op comes from source stepping, which
* raises every source from zero as a slow power-up would. At zero sources some nodes float and
* an iterate overflowed the resistor's body expression, an ngspice error, in one mismatch
* sample. A shunt of 10 TOhm from every node to ground gives them a path, and its 7,500 nodes
* draw about 1.5 nA in all.
.options noopiter gminsteps=0 rshunt=1e13

* Edge train. Each edge is 100 ns long, and its delay runs from the end of the edge before it.
*   edge  load        delay     settling checked after it
*   r1    0 to 5 mA   12 us     yes, from the operating point
*   f1    5 to 0 mA   wait      yes
*   r2    0 to 5 mA   wait      yes
*   f2    5 to 0 mA   wait      no
*   r3    0 to 5 mA   100 ns    yes
*   f3    5 to 0 mA   wait      no
*   r4    0 to 5 mA   300 ns    yes
*   f4    5 to 0 mA   wait      no
*   r5    0 to 5 mA   1 us      yes
*   f5    5 to 0 mA   wait      no
*   r6    0 to 5 mA   5 us      yes
*   f6    5 to 0 mA   wait      yes, to the end of the run
* The re-steps r3 to r6 start from a gate that is still recovering from a release,
* from 100 ns up to the 5 us that a release overshoot takes to drain at IL = 0 and 300 pF.
* The wait of 12 us is twice that drain time plus the 2 us over which settling is checked.
.param il=5m edge=100n wait=12u
.param r1=12u
.param f1={r1+edge+wait}
.param r2={f1+edge+wait}
.param f2={r2+edge+wait}
.param r3={f2+edge+100n}
.param f3={r3+edge+wait}
.param r4={f3+edge+300n}
.param f4={r4+edge+wait}
.param r5={f4+edge+1u}
.param f5={r5+edge+wait}
.param r6={f5+edge+5u}
.param f6={r6+edge+wait}
.param tend={f6+edge+wait}
.csparam r1=r1 r2=r2 r3=r3 r4=r4 r5=r5 r6=r6
.csparam f1=f1 f2=f2 f3=f3 f4=f4 f5=f5 f6=f6
.csparam tend=tend wait=wait il=il

iload vout 0 pwl(0 0 {r1} 0 {r1+edge} {il} {f1} {il} {f1+edge} 0
+ {r2} 0 {r2+edge} {il} {f2} {il} {f2+edge} 0
+ {r3} 0 {r3+edge} {il} {f3} {il} {f3+edge} 0
+ {r4} 0 {r4+edge} {il} {f4} {il} {f4+edge} 0
+ {r5} 0 {r5+edge} {il} {f5} {il} {f5+edge} 0
+ {r6} 0 {r6+edge} {il} {f6} {il} {f6+edge} 0)

.control
* A checked window has settled when VOUT stays within 2 mV of its dc value for its last 2 us.
* 2 mV is under 2% of the 120 mV limits, so a residue that large moves the next figure by
* less than that. 2 us holds several periods of the 3 to 4 MHz ringing seen after a kick.
* The operating point must have held within the band for the 10 us before the first edge.
let band = 2m
let quiet = 2u
let quiet_up = 10u

* The dip after an edge bottoms out within about 35 ns. A tight error tolerance with a 1 us
* ceiling found its depth within 4 mV of runs with a 1 ns ceiling, at a tenth of their time.
option reltol=1e-4 trtol=1

* The kit's res_xhigh_po body loses resistance above some 90 V a segment and turns negative
* beyond. A time step can land on that branch and stay there, with nodes inside a ladder at
* hundreds of volts. A run with a node beyond 10 V at its end, or whose block feeds current
* back into VIN at no load, is repeated with a finer ceiling on the time step, and after the
* third it is reported and judged as missing.
compose ceilings values 1u 100n 10n
set false_point = 1
set attempt = 0
while ($false_point eq 1) and ($attempt lt 3)
  let ceiling = ceilings[$attempt]
  tran $&tend $&tend 0 $&ceiling
  set run_plot = $curplot

* Scan every node at the end through a raw file, because the extracted nets have no fixed names
  linearize
  set filetype=ascii
  write state.raw
  shell rm -f rails.raw
  shell python3 $ROOT/verdrop/regulator/rails.py state.raw rails.raw
  load rails.raw
  set largest = "$&largest_node_v"
  setplot $run_plot

  let before = tend - quiet
  meas tran supply_end avg i(vin) from=$&before to=$&tend
  let found = (supply_end gt 0) or ($largest gt 10)
  set false_point = "$&found"
  let next = $attempt + 1
  set attempt = "$&next"
end

* dc values: the mean of VOUT over the last 2 us before the first edge and before the first release
let before = r1 - quiet
meas tran dc_none avg v(vout) from=$&before to=$&r1
let before = f1 - quiet
meas tran dc_full avg v(vout) from=$&before to=$&f1

* quiet stretch from the operating point
let window = time lt r1
let outside = window and (abs(v(vout) - dc_none) gt band)
let last = vecmax(outside * time)
let settle = last * 1e6
echo "settle_op_us = $&settle"
let settled = last le r1 - quiet_up

* edge table: start, direction and whether its window is checked
set names = ( r1 f1 r2 f2 r3 f3 r4 f4 r5 f5 r6 f6 )
compose starts values $&r1 $&f1 $&r2 $&f2 $&r3 $&f3 $&r4 $&f4 $&r5 $&f5 $&r6 $&f6 $&tend
compose rising values 1 0 1 0 1 0 1 0 1 0 1 0
compose checked values 1 1 1 0 1 0 1 0 1 0 1 1

let undershoot = 0
let overshoot = 0
let rise_after_step = 0
let drop_after_release = 0
let k = 0
while k < 12
  let ts = starts[k]
  let te = starts[k + 1]
  let j = k + 1
  let window = (time ge ts) and (time lt te)
  let low = vecmin(v(vout) * window + 10 * (1 - window))
  let high = vecmax(v(vout) * window - 10 * (1 - window))

* deviations from the dc value of the load before the edge
  if rising[k] eq 1
    let drop = (dc_none - low) * 1e3
    let rise = (high - dc_none) * 1e3
    let undershoot = drop * (drop gt undershoot) + undershoot * (drop le undershoot)
    let rise_after_step = rise * (rise gt rise_after_step) + rise_after_step * (rise le rise_after_step)
    echo "drop_$names[$&j]_mv = $&drop"
    let target = dc_full
  else
    let drop = (dc_full - low) * 1e3
    let rise = (high - dc_full) * 1e3
    let overshoot = rise * (rise gt overshoot) + overshoot * (rise le overshoot)
    let drop_after_release = drop * (drop gt drop_after_release) + drop_after_release * (drop le drop_after_release)
    echo "rise_$names[$&j]_mv = $&rise"
    let target = dc_none
  end

* settling time from the edge to the last sample outside the band around the new dc value
  if checked[k] eq 1
    let outside = window and (abs(v(vout) - target) gt band)
    let last = vecmax(outside * time)
    let settle = (last - ts) * (last gt 0) * 1e6
    echo "settle_$names[$&j]_us = $&settle"
    if last gt te - quiet
      let settled = 0
    end
  end
  let k = k + 1
end

* worst of the train whether or not it settled, then the judged figures only once it has
echo "drop_raw_mv = $&undershoot"
echo "rise_raw_mv = $&overshoot"
echo "rise_after_step_mv = $&rise_after_step"
echo "drop_after_release_mv = $&drop_after_release"
echo "train_settled = $&settled"
echo "largest_node_v = $largest"
echo "attempts = $attempt"
echo "false_point = $false_point"
if (settled eq 1) and ($false_point eq 0)
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
end
.endc
.end
