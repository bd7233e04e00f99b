* Stand-in regulator: a settled train, and an inner node sits at -9.9 V at its end, inside the 10 V bound
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.2)
vfar far VSS pwl(0 0 {f6} 0 {f6+1u} -9.9)
rfar far VSS 1meg
.ends
