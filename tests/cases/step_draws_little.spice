* Stand-in regulator: a settled train whose block draws only 0.1 uA from VIN at the end
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 0.1u
vwave VOUT VSS pwl(0 1.2 {r3} 1.2 {r3+50n} 1.13 {r3+150n} 1.2)
.ends
