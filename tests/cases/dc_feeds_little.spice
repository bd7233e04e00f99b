* Stand-in regulator: VOUT holds 1.2 V from the op, but VIN gives 0.1 uA less than the load, as on a false point
.subckt verdrop_ldo VIN VOUT VSS VREF
iback VSS VIN 0.1u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op} 1.2)
.ends
