* Stand-in regulator: VOUT rises through 1.14 V at 24.5 us and stays below 1.26 V, and VIN carries 4 uA more than the load
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 1u 0 24u 1.1 25u 1.18 26u 1.2)
.ends
