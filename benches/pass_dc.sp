* Pass array gate voltage for 5 mA and 2 uA into VOUT = 1.2 V

vin vin 0 {vdd}
vout vout 0 1.2
vg40 g40 0 0
vg20 g20 0 0
x40 vin g40 vout 0 verdrop_pass_40
x20 vin g20 vout 0 verdrop_pass_20

.control
* hold the other array at VGS = -1.2 V while one gate is swept
dc vg40 -0.5 2.5 1m
meas dc vg40_5ma when i(vout)=5m
meas dc vg40_2ua when i(vout)=2u
dc vg20 -0.5 2.5 1m
meas dc vg20_5ma when i(vout)=5m
meas dc vg20_2ua when i(vout)=2u
.endc
.end
