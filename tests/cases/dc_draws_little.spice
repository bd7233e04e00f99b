* Stand-in regulator: VOUT holds 1.2 V from the op, and the block draws only 0.1 uA from VIN beyond the load
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 0.1u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op} 1.2)
.ends
