* Stand-in regulator: VOUT has two stable dc points, 0.852 V and 1.2 V, and source stepping from zero lands on the low one
.subckt verdrop_ldo VIN VOUT VSS VREF
iq VIN VSS 4u
fload VIN VSS vwave -1
bstate x VSS i = 1m * (v(x) - 0.852) * (v(x) - 1.0) * (v(x) - 1.2)
cstate x VSS 1p
* Give x a path to VSS, because source stepping also scales the behavioural current and would leave x floating
rstate x VSS 1T
evout drive VSS x VSS 1
vwave VOUT drive 0
.ends
