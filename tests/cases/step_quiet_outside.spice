* Stand-in regulator: after r3, VOUT stays 5 mV off its dc value until 1.9 us before the window ends, inside its last 2 us
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.205 {f3-1.91u} 1.205 {f3-1.9u} 1.2)
.ends
