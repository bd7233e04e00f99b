* Stand-in regulator: VOUT rises through 1.14 V at 24.5 us, and an inner node sits at -10.1 V at the end, just past the 10 V bound
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 1u 0 24u 1.1 25u 1.18 26u 1.2)
vfar far VSS pwl(0 0 {tend-10u} 0 {tend-5u} -10.1)
rfar far VSS 1meg
.ends
