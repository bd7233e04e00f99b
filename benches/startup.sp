* Regulator start-up from a 1 us VIN ramp, into a resistive load

* VIN ramps from 0 V at t = 0, and VREF is ideal and outside the block
vin vin 0 pwl(0 0 1u {vdd})
vref vref 0 0.6
xdut vin vout 0 vref verdrop_ldo
xcl vout 0 verdrop_cload cload={cload}

* The load is a resistor that draws iload at 1.2 V. At IL = 0 it is 1.2 TOhm, about 1 pA.
vlsense vout load 0
rload load 0 {1.2 / max(iload, 1p)}

* The slowest power-up of the dc bench took 130 us to bring VOUT within 1 mV of its final
* value, because the error amplifier slews its compensation capacitor with about 0.1 uA.
* VOUT has stayed when it lies within 1.2 V +-5% over the last two 20 us spans up to 200 us,
* and the mean moved by at most 1 mV between them. The loop has then settled, so nothing
* later can take VOUT out of the window again, and the run is long enough to show it.
.param vnom=1.2 vlow=1.14 vhigh=1.26 tend=200u tspan=20u
.csparam vnom=vnom vlow=vlow vhigh=vhigh tend=tend tspan=tspan

.control
* The kit's res_xhigh_po body loses resistance above some 90 V a segment and turns negative
* beyond. A time step can land on that branch and stay there, with nodes inside a ladder at
* hundreds of volts. A run with a node beyond 10 V at its end, or whose VIN gives less than
* the load, is repeated with a finer ceiling on the time step, and after the third it is
* reported and judged as missing.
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

* means, extremes and currents over the last two spans
  let late = tend - tspan
  let early = tend - 2 * tspan
  meas tran mean_early avg v(vout) from=$&early to=$&late
  meas tran mean_late avg v(vout) from=$&late to=$&tend
  meas tran high max v(vout) from=$&early to=$&tend
  meas tran low min v(vout) from=$&early to=$&tend
  meas tran supply avg i(vin) from=$&late to=$&tend
  meas tran load avg i(vlsense) from=$&late to=$&tend
  let iq = (-supply - load) * 1e6
  let found = (iq lt 0) or ($largest gt 10)
  set false_point = "$&found"
  let next = $attempt + 1
  set attempt = "$&next"
end

* The start-up time is the last crossing into the window, through its lower or its upper
* bound, each measured only where VOUT passed that bound. A run that ends outside the window
* never started, and its raw figure is the whole run.
let peak = vecmax(v(vout))
let final = v(vout)[length(v(vout)) - 1]
let t_low = 0
let t_high = 0
let t_start = tend
if (final ge vlow) and (final le vhigh)
  if peak gt vlow
    meas tran t_cross_low when v(vout)=$&vlow rise=last
    let t_low = t_cross_low
  end
  if peak gt vhigh
    meas tran t_cross_high when v(vout)=$&vhigh fall=last
    let t_high = t_cross_high
  end
  let t_start = t_low * (t_low ge t_high) + t_high * (t_low lt t_high)
end
let t_start_raw = t_start * 1e6

let drift_mv = abs(mean_late - mean_early) * 1e3
let ripple_mv = (high - low) * 1e3
let inside = (low ge vlow) and (high le vhigh)
let stayed = inside and (drift_mv le 1)
let overshoot_mv = (peak - vnom) * 1e3

echo "t_start_raw_us = $&t_start_raw"
echo "vout_end_v = $&mean_late"
echo "peak_v = $&peak"
echo "startup_overshoot_mv = $&overshoot_mv"
echo "drift_mv = $&drift_mv"
echo "ripple_mv = $&ripple_mv"
echo "iq_end_ua = $&iq"
echo "stayed = $&stayed"
echo "largest_node_v = $largest"
echo "attempts = $attempt"
echo "false_point = $false_point"
if (stayed eq 1) and ($false_point eq 0)
  echo "t_start_us = $&t_start_raw"
end
.endc
.end
