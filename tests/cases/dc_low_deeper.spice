* Stand-in regulator: VOUT follows a written waveform, and VIN carries 4 uA more than the load
* In the read window VOUT first rises 20 mV, then falls 30 mV, so the sample farthest from 1.2 V is 1.17 V.
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 0 50u 1.2 185u 1.2 186u 1.22 187u 1.2 192u 1.2 193u 1.17 194u 1.2)
.ends
