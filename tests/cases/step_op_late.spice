* Stand-in regulator: VOUT leaves a 3 mV low op at r1 - 9.9 us, inside the 10 us quiet stretch before the first edge
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 1.197 {r1-9.9u} 1.197 {r1-9.89u} 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.2)
.ends
