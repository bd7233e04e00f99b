* Regulator dc point after a power-up, the earlier form of the dc bench, kept as its reference

* VIN ramps up in 1 us, as in the start-up row, and VREF is ideal and outside the block
vin vin 0 pwl(0 0 1u {vdd})
vref vref 0 0.6
xdut vin vout 0 vref verdrop_ldo
xcl vout 0 verdrop_cload cload=50p

* The load sinks exactly iload once VOUT is above 0.3 V and falls to zero with VOUT below
* that, as a saturated current sink does. A plain current source would pull VOUT below
* ground while the regulator starts.
vlsense vout load 0
bload load 0 i = {iload} * min(1, max(0, v(load)) / 0.3)

* The slowest power-up seen took 130 us to bring VOUT within 1 mV of its final value, because
* the error amplifier slews its compensation capacitor with about 0.1 uA. Read the point over
* the 20 us up to 200 us, and take it as settled only if the mean of VOUT moved less than 1 mV
* from the 20 us before. VOUT is the sample farthest from the nominal 1.2 V in that window, so
* that a ripple counts against either bound.
.param vnom=1.2 tread=200u tspan=20u
.csparam vnom=vnom tread=tread tspan=tspan

.control
* The kit's res_xhigh_po body loses resistance above some 90 V a segment and turns negative
* beyond. A time step can land on that branch and stay there, with nodes inside a ladder at
* hundreds of volts. A run with a node beyond 10 V at the read time, or whose block feeds
* current back into VIN, is repeated with a finer ceiling on the time step, and after the
* third it is reported and judged as missing.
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
