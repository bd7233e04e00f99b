* Stand-in core whose op moves by 11 uV in VOUT in the voltage-injection sweep, just past the 10 uV bound
* T(s) at ISENSE as in loop_pm46.spice; vinj and iinj are the bench's injection parameters
.subckt verdrop_ldo_core VIN VOUT VSS VREF VSENSE ISENSE
iq VIN VSS 4u

* sense loads, returned to the set point so that they draw nothing at the op
rsense ISENSE nom 1k
rspare VSENSE nom 1k
vnom nom VSS {1.2 + 11u * vinj}

* amplify the error at the sense pin
egain n0 VSS ISENSE nom 1000

* pole at 1 kHz
e1 a1 VSS n0 VSS 1
r1 a1 n1 1k
c1 n1 VSS 159.1549431n

* pole at 774 kHz
e2 a2 VSS n1 VSS 1
r2 a2 n2 1k
c2 n2 VSS 0.2056265415n

* pole at 50 MHz
e3 a3 VSS n2 VSS 1
r3 a3 n3 1k
c3 n3 VSS 0.003183098862n

* drive VOUT with the set point less the chain, and draw its current from VIN
eout drive nom VSS n3 1
vdrive drive out 0
rout out VOUT 10m
fload VIN VSS vdrive 1
.ends
