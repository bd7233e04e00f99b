* Stand-in regulator: VOUT ends the checked window after r3 2.1 mV above its dc value, just past the 2 mV band
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.2 {f3-1.5u} 1.2 {f3-1.49u} 1.2021
+ {f3} 1.2021 {f3+10n} 1.2)
.ends
