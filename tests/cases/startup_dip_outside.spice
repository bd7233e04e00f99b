* Stand-in regulator: VOUT rises through 1.14 V at 16.5 us and dips once to 1.139 V 30 us before the end, just out of the window
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 1u 0 16u 1.1 17u 1.18 18u 1.2 {tend-30.1u} 1.2 {tend-30u} 1.139 {tend-29.9u} 1.2)
.ends
