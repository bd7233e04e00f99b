* Stand-in regulator: VOUT rings at 2.5 MHz and 10 mV from the last release to the end of the run
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT ring pwl(0 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.2)
vring ring VSS sin(0 10m 2.5meg {f6})
.ends
