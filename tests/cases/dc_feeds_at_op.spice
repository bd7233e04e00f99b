* Stand-in regulator: at the operating point with VIN up the block feeds 0.1 uA back into VIN beside the load, and draws 4 uA once the transient has begun
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op} 1.2)
bfeed VSS VIN i = 4.1u * (v(VIN) > 1.5) * (time < 1p)
.ends
