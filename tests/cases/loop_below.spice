* Stand-in core whose loop gain at ISENSE stays below 0 dB
* T(s) = 0.5 / (1 + s/2pi 10 kHz)
.subckt verdrop_ldo_core VIN VOUT VSS VREF VSENSE ISENSE
iq VIN VSS 4u

* sense loads, returned to the set point so that they draw nothing at the op
rsense ISENSE nom 1k
rspare VSENSE nom 1k
vnom nom VSS 1.2

* amplify the error at the sense pin
egain n0 VSS ISENSE nom 0.5

* pole at 10 kHz
e1 a1 VSS n0 VSS 1
r1 a1 n1 1k
c1 n1 VSS 15.91549431n

* drive VOUT with the set point less the chain, and draw its current from VIN
eout drive nom VSS n1 1
vdrive drive out 0
rout out VOUT 10m
fload VIN VSS vdrive 1
.ends
