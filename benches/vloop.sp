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

* The op of each sweep, read back from it: the ac value of a product with a unit ac source is
* the other factor's op value. These nodes load nothing.
vunit unit 0 dc 0 ac 1
bopv sweep_vout 0 v = v(vout) * v(unit)
bopi sweep_iin 0 v = -i(vin) * v(unit)

* The op comes from source stepping, as in the dc bench. Plain source stepping left a
* res_xhigh_po segment on the false branch of its body expression, with ladder nodes near 1e10 V,
* in 35 of the dc bench's 180 ops. A false op is therefore taken again from a reset with shunts
* of 1 POhm, 1 TOhm, 100 TOhm and 10 POhm, and last with Newton steps held to 10 V a node
* (nodedamping) from the state the false op left. The damped op comes last because on the
* core's reduced extraction it ended in an ngspice error at ss_cold, which voids a run, from a
* reset and from the state a false op left alike. Which point each form finds follows the order
* of the extracted netlist: at ss_cold and 0.2 mA on one extraction only the 100 TOhm and
* 10 POhm shunts held.
.options noopiter gminsteps=0 rshunt=1e13
.param vnom=1.2
.csparam vnom=vnom il={iload}

.control
* An op outside 1.2 V +-5%, with a node beyond 10 V or with current fed back into VIN, is not
* the regulating point and gives no margin.
set shunt = 1e13
set false_point = 1
set attempt = 0
while ($false_point eq 1) and ($attempt lt 6)
  if $attempt eq 1
    set shunt = 1e15
  end
  if $attempt eq 2
    set shunt = 1e12
  end
  if $attempt eq 3
    set shunt = 1e14
  end
  if $attempt eq 4
    set shunt = 1e16
  end
  if ($attempt gt 0) and ($attempt lt 5)
    reset
    option rshunt=$shunt
  end
  if $attempt eq 5
    option nodedamping=1
  end
  op
  set op_plot = $curplot
  set filetype=ascii
  write state.raw
  shell rm -f rails.raw
  shell python3 $ROOT/verdrop/regulator/rails.py state.raw rails.raw
  load rails.raw
  set largest = "$&largest_node_v"
  setplot $op_plot
  let op_vout_v = v(vout)
  let op_iq_ua = (-i(vin) - il) * 1e6
  let found = (abs(op_vout_v - vnom) gt 0.06) or (op_iq_ua lt 0) or ($largest gt 10)
  set false_point = "$&found"
  let next = $attempt + 1
  set attempt = "$&next"
end
set op_v = "$&op_vout_v"
set op_i = "$&op_iq_ua"
echo "op_vout_v = $op_v"
echo "op_iq_ua = $op_i"
echo "largest_node_v = $largest"
echo "op_attempts = $attempt"

* Each sweep starts from a reset with the options of the op that held, because an ac analysis
* that follows another analysis takes its op from that state and ended on another point
* (ss_cold, 1 mA). After the damped op that went on from a false one, which a reset would lose,
* the sweeps go on from its state instead. A sweep whose op is not the one judged above, by
* more than 10 uV in VOUT or 10 nA in Iq, leaves the run without a margin. 100 points a decade
* hold the margin within 0.5 degrees of 200 points at the current loop's resonance near its
* crossing (tt, 1.8 V, 5 mA, 50 pF). verdrop.regulator.loopread reads the written loop gain after
* the run.
shell rm -f response.txt false_point.txt
if $false_point eq 0
  if $attempt eq 6
    alter @vz[acmag] = 1
  else
    alterparam vinj=1
    alterparam iinj=0
    reset
    option rshunt=$shunt
  end
  ac dec 100 100 1g
  let tv = -v(vout) / v(vsense)
  let moved_v = abs(real(v(sweep_vout)[0]) - {$op_plot}.op_vout_v)
  let moved_i = abs(real(v(sweep_iin)[0]) * 1e6 - il * 1e6 - {$op_plot}.op_iq_ua)
  set vplot = $curplot
  if $attempt eq 6
    alter @vz[acmag] = 0
    alter @iz[acmag] = 1
  else
    alterparam vinj=0
    alterparam iinj=1
    reset
    option rshunt=$shunt
  end
  ac dec 100 100 1g
  let ti = i(vz) / (1 - i(vz))
  let tv = {$vplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let moved_v = max({$vplot}.moved_v, abs(real(v(sweep_vout)[0]) - {$op_plot}.op_vout_v))
  let moved_i = max({$vplot}.moved_i, abs(real(v(sweep_iin)[0]) * 1e6 - il * 1e6 - {$op_plot}.op_iq_ua))
  let sweep_mv = moved_v * 1e3
  echo "sweep_op_moved_mv = $&sweep_mv"
  echo "sweep_op_moved_ua = $&moved_i"
  let elsewhere = (moved_v gt 1e-5) or (moved_i gt 0.01)
  set false_point = "$&elsewhere"
  if $false_point eq 0
    wrdata response.txt t
  end
end
echo "false_point = $false_point"
if $false_point eq 1
  shell echo false > false_point.txt
end
.endc
.end
