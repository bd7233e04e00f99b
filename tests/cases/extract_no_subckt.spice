* extract_no_subckt: holds only verdrop_ldo_core, whose name begins with that of the missing verdrop_ldo
.subckt verdrop_ldo_core VIN VOUT VSS VREF VSENSE ISENSE
.ends verdrop_ldo_core
