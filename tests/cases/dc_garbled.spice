* Stand-in regulator whose waveform holds a word where a voltage belongs
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op-10u} settled)
.ends
