* Stand-in regulator: at the operating point with VIN up the block draws 0.1 uA from VIN beside the load, and draws 4 uA once the transient has begun
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op} 1.2)
bfeed VSS VIN i = 3.9u * (v(VIN) > 1.5) * (time < 1p)
.ends
