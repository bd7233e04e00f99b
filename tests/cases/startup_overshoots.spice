* Stand-in regulator: VOUT rises through 1.14 V at 10.5 us, overshoots to 1.3 V and falls back through 1.26 V at 40.5 us
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 1u 0 10u 1.1 11u 1.18 12u 1.3 40u 1.3 41u 1.22 42u 1.2)
.ends
