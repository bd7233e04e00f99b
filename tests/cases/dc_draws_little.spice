* Stand-in regulator: VOUT holds 1.2 V and the block draws only 0.1 uA from VIN beyond the load
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 0.1u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 50u 1.2)
.ends
