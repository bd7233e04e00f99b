* Stand-in regulator: VOUT rises through 1.14 V at 18.5 us, and its mean moves 0.95 mV between the last two 20 us spans
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 1u 0 18u 1.1 19u 1.18 20u 1.2 {tend-tspan-10n} 1.2 {tend-tspan} 1.20095)
.ends
