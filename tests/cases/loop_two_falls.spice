* Stand-in core whose loop gain at ISENSE falls through 0 dB twice
* T(s) = 10 (1 + s/2pi 30 kHz)^2 / ((1 + s/2pi 1 kHz)(1 + s/2pi 300 kHz)^2)
.subckt verdrop_ldo_core VIN VOUT VSS VREF VSENSE ISENSE
iq VIN VSS 4u

* sense loads, returned to the set point so that they draw nothing at the op
rsense ISENSE nom 1k
rspare VSENSE nom 1k
vnom nom VSS 1.2

* amplify the error at the sense pin
egain n0 VSS ISENSE nom 10

* pole at 1 kHz
e1 a1 VSS n0 VSS 1
r1 a1 n1 1k
c1 n1 VSS 159.1549431n

* zero at 30 kHz and pole at 300 kHz, a direct path plus a filtered one
e2 a2 VSS n1 VSS 1
r2 a2 b2 1k
c2 b2 VSS 0.530516477n
e2d n2 m2 n1 VSS 10
e2f m2 VSS b2 VSS -9

* zero at 30 kHz and pole at 300 kHz, a direct path plus a filtered one
e3 a3 VSS n2 VSS 1
r3 a3 b3 1k
c3 b3 VSS 0.530516477n
e3d n3 m3 n2 VSS 10
e3f m3 VSS b3 VSS -9

* drive VOUT with the set point less the chain, and draw its current from VIN
eout drive nom VSS n3 1
vdrive drive out 0
rout out VOUT 10m
fload VIN VSS vdrive 1
.ends
