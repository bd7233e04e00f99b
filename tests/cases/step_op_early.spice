* Stand-in regulator: VOUT leaves a 3 mV low op at r1 - 10.1 us, so the quiet stretch before the first edge has held
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 1.197 {r1-10.1u} 1.197 {r1-10.09u} 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.2)
.ends
