* Stand-in regulator: a settled train whose block drives 0.1 uA back into VIN at the end, as on a false point
.subckt verdrop_ldo VIN VOUT VSS VREF
iback VSS VIN 0.1u
vwave VOUT VSS pwl(0 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.2)
.ends
