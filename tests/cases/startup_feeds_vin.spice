* Stand-in regulator: VOUT rises through 1.14 V at 24.5 us, but the block drives 4 uA back into VIN as on a false point
.subckt verdrop_ldo VIN VOUT VSS VREF
iback VSS VIN 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 1u 0 24u 1.1 25u 1.18 26u 1.2)
.ends
