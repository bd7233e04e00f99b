* Stand-in core whose loop gain at VSENSE passes -180 degrees twice above 0 dB
* T(s) = 1e4 (1 + s/2pi 10 kHz)^2 / ((1 + s/2pi 1 kHz)^3 (1 + s/2pi 1 MHz)^2 (1 + s/2pi 10 MHz))
.subckt verdrop_ldo_core VIN VOUT VSS VREF VSENSE ISENSE
iq VIN VSS 4u

* sense loads, returned to the set point so that they draw nothing at the op
rsense VSENSE nom 1k
rspare ISENSE nom 1k
vnom nom VSS 1.2

* amplify the error at the sense pin
egain n0 VSS VSENSE nom 10000

* pole at 1 kHz
e1 a1 VSS n0 VSS 1
r1 a1 n1 1k
c1 n1 VSS 159.1549431n

* pole at 1 kHz
e2 a2 VSS n1 VSS 1
r2 a2 n2 1k
c2 n2 VSS 159.1549431n

* pole at 1 kHz
e3 a3 VSS n2 VSS 1
r3 a3 n3 1k
c3 n3 VSS 159.1549431n

* pole at 10 MHz
e4 a4 VSS n3 VSS 1
r4 a4 n4 1k
c4 n4 VSS 0.01591549431n

* zero at 10 kHz and pole at 1 MHz, a direct path plus a filtered one
e5 a5 VSS n4 VSS 1
r5 a5 b5 1k
c5 b5 VSS 0.1591549431n
e5d n5 m5 n4 VSS 100
e5f m5 VSS b5 VSS -99

* zero at 10 kHz and pole at 1 MHz, a direct path plus a filtered one
e6 a6 VSS n5 VSS 1
r6 a6 b6 1k
c6 b6 VSS 0.1591549431n
e6d n6 m6 n5 VSS 100
e6f m6 VSS b6 VSS -99

* drive VOUT with the set point less the chain, and draw its current from VIN
eout drive nom VSS n6 1
vdrive drive out 0
rout out VOUT 10m
fload VIN VSS vdrive 1
.ends
