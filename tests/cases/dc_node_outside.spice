* Stand-in regulator: VOUT holds 1.2 V, and an inner node sits at -10.1 V at the read time, just past the 10 V bound
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op} 1.2)
vfar far VSS pwl(0 0 {tread_op-10u} 0 {tread_op-5u} -10.1)
rfar far VSS 1meg
.ends
