* Stand-in regulator whose waveform holds a word where a voltage belongs
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 1.2 {r3} 1.2 {r3+50n} lowest {r3+150n} 1.2)
.ends
