* Stand-in regulator: VOUT is still 3 mV low 9 us before the first edge, so the power-up has not settled
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 0 20u 1.18 {r1-9u} 1.197 {r1-8u} 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.2)
.ends
