* extract_extra_port: verdrop_ldo with a VBIAS port that the layout does not label
.subckt verdrop_ldo VIN VOUT VSS VREF VBIAS
Xcore VIN VOUT VSS VREF VOUT VOUT verdrop_ldo_core
.ends verdrop_ldo
