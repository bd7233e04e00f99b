* Stand-in regulator: after r3, VOUT stays 5 mV off its dc value until 2.1 us before the window ends, so the window has settled
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.205 {f3-2.11u} 1.205 {f3-2.1u} 1.2)
.ends
