* Stand-in regulator: the mean of VOUT moves 1.05 mV between the last two 20 us spans from the op and again after the power-up, just past the 1 mV limit
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op-tspan-10n} 1.2 {tread_op-tspan} 1.20105 {tread_up-tspan-10n} 1.20105
+ {tread_up-tspan} 1.2021)
.ends
