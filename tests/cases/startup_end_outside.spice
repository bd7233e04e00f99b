* Stand-in regulator: VOUT rises through 1.14 V at 14.5 us and ends at 1.261 V, 1 mV past the 1.26 V bound
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 1u 0 14u 1.1 15u 1.18 16u 1.261)
.ends
