* Stand-in regulator: VOUT holds 1.2 V from the op, but the block drives 4 uA back into VIN as on a false point
.subckt verdrop_ldo VIN VOUT VSS VREF
iback VSS VIN 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op} 1.2)
.ends
