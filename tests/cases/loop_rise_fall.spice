* Stand-in core whose loop gain at VSENSE rises through 0 dB, then falls through it
* T(s) = 0.5 (1 + s/2pi 1 kHz) / ((1 + s/2pi 100 kHz)(1 + s/2pi 1 MHz)(1 + s/2pi 100 MHz))
.subckt verdrop_ldo_core VIN VOUT VSS VREF VSENSE ISENSE
iq VIN VSS 4u

* sense loads, returned to the set point so that they draw nothing at the op
rsense VSENSE nom 1k
rspare ISENSE nom 1k
vnom nom VSS 1.2

* amplify the error at the sense pin
egain n0 VSS VSENSE nom 0.5

* pole at 1 MHz
e1 a1 VSS n0 VSS 1
r1 a1 n1 1k
c1 n1 VSS 0.1591549431n

* pole at 100 MHz
e2 a2 VSS n1 VSS 1
r2 a2 n2 1k
c2 n2 VSS 0.001591549431n

* zero at 1 kHz and pole at 100 kHz, a direct path plus a filtered one
e3 a3 VSS n2 VSS 1
r3 a3 b3 1k
c3 b3 VSS 1.591549431n
e3d n3 m3 n2 VSS 100
e3f m3 VSS b3 VSS -99

* drive VOUT with the set point less the chain, and draw its current from VIN
eout drive nom VSS n3 1
vdrive drive out 0
rout out VOUT 10m
fload VIN VSS vdrive 1
.ends
