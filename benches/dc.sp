* Regulator dc point from the operating point, VOUT and quiescent current

* VIN is steady at the op and VREF is ideal and outside the block. With powerup = 1 VIN ramps
* up from 0 V in 1 us instead, as in the start-up bench.
.param powerup=0
vin vin 0 pwl(0 {vdd * (1 - powerup)} 1u {vdd})
vref vref 0 0.6
xdut vin vout 0 vref verdrop_ldo
xcl vout 0 verdrop_cload cload=50p

* The load sinks exactly iload once VOUT is above 0.3 V and falls to zero with VOUT below
* that, as a saturated current sink does, so a low dc point keeps a load it can carry.
vlsense vout load 0
bload load 0 i = {iload} * min(1, max(0, v(load)) / 0.3)

* Newton from the all-zero guess can land on the res_xhigh_po false branch, with ladder nodes
* at hundreds of volts. Skip it and the gmin steps, so the op comes from source stepping, which
* raises every source from zero as a slow power-up would. At zero sources some nodes float and
* an iterate overflowed the resistor's body expression, an ngspice error, in one mismatch
* sample. A shunt of 10 TOhm from every node to ground gives them a path, and its 7,500 nodes
* draw about 1.5 nA in all. Newton steps are held to 10 V a node (nodedamping), because with plain
* source stepping 24 of the 180 runs of the rows fell back to a power-up, and two transients
* from false ops aborted within picoseconds.
.options noopiter gminsteps=0 rshunt=1e13 nodedamping=1

* From the op, wait a quiet 5 us, then read the point over the last 20 us and take it as
* settled only if the mean of VOUT moved by at most 1 mV from the 20 us before. VOUT is the
* sample farthest from the nominal 1.2 V in the read window, so that a ripple counts against
* either bound. The circuit has more than one equilibrium at some points, and source stepping
* can end on one that the circuit leaves, or on the false branch. Such a run is repeated once
* as a power-up, read over the same spans up to 200 us, because the slowest power-up seen
* took 130 us to bring VOUT within 1 mV of its final value.
.param vnom=1.2 tquiet=5u tspan=20u tread_op={tquiet+2*tspan} tread_up=200u
.csparam vnom=vnom tspan=tspan tread_op=tread_op tread_up=tread_up

.control
* The kit's res_xhigh_po body loses resistance above some 90 V a segment and turns negative
* beyond. A time step can land on that branch and stay there, with nodes inside a ladder at
* hundreds of volts. A power-up run with a node beyond 10 V at the read time, or whose block
* feeds current back into VIN, is repeated with a finer ceiling on the time step, and after
* the third it is reported and judged as missing.
compose ceilings values 1u 100n 10n
set powerup = 0
set attempt = 0
set again = 1
while $again eq 1
  let ceiling = ceilings[$attempt]
  let tread = tread_op
  if $powerup eq 1
    let tread = tread_up
  end
  tran $&tread $&tread 0 $&ceiling
  set run_plot = $curplot

* Scan every node at the read time through a raw file, because the extracted nets have no
* fixed names
  linearize
  set filetype=ascii
  write state.raw
  shell rm -f rails.raw
  shell python3 $ROOT/verdrop/regulator/rails.py state.raw rails.raw
  load rails.raw
  set largest = "$&largest_node_v"
  setplot $run_plot

* means, extremes and currents over the last two spans
  let late = tread - tspan
  let early = tread - 2 * tspan
  meas tran vout_start find v(vout) at=0
  meas tran mean_early avg v(vout) from=$&early to=$&late
  meas tran mean_late avg v(vout) from=$&late to=$&tread
  meas tran high max v(vout) from=$&late to=$&tread
  meas tran low min v(vout) from=$&late to=$&tread
  meas tran supply avg i(vin) from=$&late to=$&tread
  meas tran load avg i(vlsense) from=$&late to=$&tread
  let iq = (-supply - load) * 1e6
  let drift_mv = abs(mean_late - mean_early) * 1e3
  let found = (iq lt 0) or ($largest gt 10)
  set false_point = "$&found"
  let moved = drift_mv gt 1
  set drifting = "$&moved"

* An op with VOUT outside 1.2 V +-5% also falls back to the power-up. At mismatch samples of
* the second circuit's extraction such ops were equilibria that the transient leaves at once,
* and from some of them it aborted within picoseconds, which voids the run; those that did
* not abort are read after a power-up instead, so a second point outside the window fails the
* vout row only where a power-up reaches it too. op_vout_v keeps the op's value on record.
  let outside = (abs(vout_start - vnom) gt 0.06) and ($powerup eq 0)
  set op_outside = "$&outside"

* a false, drifting or outside op falls back to a power-up, a false power-up to a finer ceiling
  set again = 0
  if $powerup eq 0
    if ($false_point eq 1) or ($drifting eq 1) or ($op_outside eq 1)
      echo "op_false_point = $false_point"
      echo "op_drift_mv = $&drift_mv"
      echo "op_outside_window = $op_outside"
      echo "op_vout_v = $&vout_start"
      set powerup = 1
      alterparam powerup=1
      reset
      set again = 1
    end
  else
    if ($false_point eq 1) and ($attempt lt 2)
      let next = $attempt + 1
      set attempt = "$&next"
      set again = 1
    end
  end
end
let next = $attempt + 1
set attempt = "$&next"

let ripple_mv = (high - low) * 1e3
let farthest = high * (high - vnom ge vnom - low) + low * (high - vnom lt vnom - low)

* last time VOUT stood more than 1 mV from its final mean
let outside = abs(v(vout) - mean_late) gt 1m
let t_settle = vecmax(outside * time) * 1e6

echo "drift_mv = $&drift_mv"
echo "ripple_mv = $&ripple_mv"
echo "t_settle_us = $&t_settle"
echo "vout_read_v = $&farthest"
echo "iq_read_ua = $&iq"
echo "largest_node_v = $largest"
echo "powerup = $powerup"
echo "attempts = $attempt"
echo "false_point = $false_point"
if (drift_mv le 1) and ($false_point eq 0)
  echo "vout_v = $&farthest"
  echo "iq_ua = $&iq"
end
.endc
.end
