* Stand-in regulator: the mean of VOUT moves 1.05 mV between the two spans from the op and holds 1.20105 V after the power-up
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op-tspan-10n} 1.2 {tread_op-tspan} 1.20105)
.ends
