* Stand-in regulator: VOUT follows a written waveform from the op, and VIN carries 4 uA more than the load
* In the read span VOUT first rises 20 mV, then falls 30 mV, so the sample farthest from 1.2 V is 1.17 V.
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
vwave VOUT VSS pwl(0 1.2 {tread_op-15u} 1.2 {tread_op-14u} 1.22 {tread_op-13u} 1.2 {tread_op-8u} 1.2 {tread_op-7u} 1.17
+ {tread_op-6u} 1.2)
.ends
