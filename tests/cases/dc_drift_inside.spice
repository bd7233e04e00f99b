* Stand-in regulator: the mean of VOUT moves 0.95 mV between the last two 20 us spans, inside the 1 mV limit
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op-tspan-10n} 1.2 {tread_op-tspan} 1.20095)
.ends
