* Stand-in regulator: an inner node sits at -10.1 V at the read time from the op and at 0 V at the read time of the power-up
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op} 1.2)
vfar far VSS pwl(0 0 {tread_op-10u} 0 {tread_op-5u} -10.1 {tread_op+5u} -10.1 {tread_op+10u} 0)
rfar far VSS 1meg
.ends
