* Stand-in regulator: an inner node sits at 9.9 V at the operating point with VIN up, and at 0 V once the transient has begun
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op} 1.2)
bfar far VSS v = 9.9 * (v(VIN) > 1.5) * (time < 1p)
rfar far VSS 1meg
.ends
