* Stand-in regulator: VOUT sits at 1.261 V at the operating point and for the first 2 ps, and at 1.2 V after 3 ps
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.261 2p 1.261 3p 1.2 {tread_up} 1.2)
.ends
