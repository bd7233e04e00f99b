* Stand-in regulator: VOUT falls back through 1.26 V at 20.5 us, then dips below 1.14 V and rises through it again at 50.5 us
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 1u 0 10u 1.1 11u 1.18 12u 1.3 20u 1.3 21u 1.22 30u 1.22 31u 1.1 50u 1.1 51u 1.18
+ 52u 1.2)
.ends
