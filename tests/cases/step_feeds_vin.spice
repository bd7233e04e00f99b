* Stand-in regulator: a settled train, but the block drives 20 uA back into VIN as on a false point
.subckt verdrop_ldo VIN VOUT VSS VREF
iback VSS VIN 20u
vwave VOUT VSS pwl(0 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.2)
.ends
