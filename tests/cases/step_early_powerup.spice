* Stand-in regulator: VOUT comes within the band 11 us before the first edge, so the power-up has settled
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 0 20u 1.18 {r1-12u} 1.197 {r1-11u} 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.2)
.ends
