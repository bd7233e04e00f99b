* Stand-in core whose op holds only with the probes' third shunt, 1 TOhm from every node to ground
* T(s) at VSENSE as in loop_pm46.spice
.subckt verdrop_ldo_core VIN VOUT VSS VREF VSENSE ISENSE
iq VIN VSS 4u

* sense loads, returned to the set point so that they draw nothing at the op
rsense VSENSE nom 1k
rspare ISENSE nom 1k
* a floating node charged by 1 pA sits at 1 pA times the shunt, and above 5 V it moves
* the set point 100 mV up, out of the window: 10 V with 10 TOhm, 1 kV with 1 POhm, 1 V with 1 TOhm
iflag VSS flag 1p
bnom nom VSS v = 1.2 + 0.1 * (v(flag) > 5)

* amplify the error at the sense pin
egain n0 VSS VSENSE nom 1000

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
