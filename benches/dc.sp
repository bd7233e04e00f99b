* Regulator dc point from the operating point, VOUT and quiescent current

* VIN is steady and VREF is ideal and outside the block. The power-up path is the start-up bench's.
vin vin 0 {vdd}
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
* sample. A shunt of 1 POhm from every node to ground gives them a path, and its 7,500 nodes
* draw about 15 pA in all.
.options noopiter gminsteps=0 rshunt=1e15

* The transient starts from the operating point. After a quiet 5 us, read the point over the
* last 20 us and take it as settled only if the mean of VOUT moved by at most 1 mV from the
* 20 us before, so a point that the op found but the circuit leaves still drifts and prints
* nothing. VOUT is the sample farthest from the nominal 1.2 V in the read window, so that a
* ripple counts against either bound.
.param vnom=1.2 tquiet=5u tspan=20u tread={tquiet+2*tspan}
.csparam vnom=vnom tquiet=tquiet tread=tread tspan=tspan

.control
* The kit's res_xhigh_po body loses resistance above some 90 V a segment and turns negative
* beyond. A time step can land on that branch and stay there, with nodes inside a ladder at
* hundreds of volts. A run with a node beyond 10 V at the read time, or whose block feeds
* current back into VIN, is repeated with a finer ceiling on the time step, and after the
* third it is reported and judged as missing. An op on that branch gives the same false run
* every time and so prints nothing too.
compose ceilings values 1u 100n 10n
set false_point = 1
set attempt = 0
while ($false_point eq 1) and ($attempt lt 3)
  let ceiling = ceilings[$attempt]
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
  meas tran vout_op find v(vout) at=0
  meas tran mean_early avg v(vout) from=$&early to=$&late
  meas tran mean_late avg v(vout) from=$&late to=$&tread
  meas tran high max v(vout) from=$&late to=$&tread
  meas tran low min v(vout) from=$&late to=$&tread
  meas tran supply avg i(vin) from=$&late to=$&tread
  meas tran load avg i(vlsense) from=$&late to=$&tread
  let iq = (-supply - load) * 1e6
  let found = (iq lt 0) or ($largest gt 10)
  set false_point = "$&found"
  let next = $attempt + 1
  set attempt = "$&next"
end

let drift_mv = abs(mean_late - mean_early) * 1e3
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
echo "attempts = $attempt"
echo "false_point = $false_point"
if (drift_mv le 1) and ($false_point eq 0)
  echo "vout_v = $&farthest"
  echo "iq_ua = $&iq"
end
.endc
.end
