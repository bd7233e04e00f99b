* Stand-in regulator: VOUT rises to 1 V and never reaches the 1.14 V bound
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 1u 0 20u 1.0)
.ends
