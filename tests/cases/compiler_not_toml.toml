# Compiler case: a file that is not TOML (an unclosed table header)
[block]
name = "verdrop_small"
ports = ["VIN", "VOUT", "VSS", "A"]

[[top]]
name = "verdrop_small_top"
join = {A = "VOUT"}

[units.nunit]
device = "nfet_01v8_lvt"
w = 1.0
l = 1.0

[units.pnat]
device = "nfet_03v3_nvt"
w = 5.0
l = 0.5

[units.rseg]
device = "res_xhigh_po"
w = 0.35
l = 13.585

[[group]]
name = "m1"
primitive = "mirror"
unit = "nunit"
count = 2
place = [0, 0]

[[group]]
name = "ra"
primitive = "ladder"
unit = "rseg"
count = 2
taps = [["A", 0], ["VSS", 2]]
place = [1, 0]

[[group]]
name = "mp"
primitive = "pass"
unit = "pnat"
count = 4
place = [0, 1]

[nets
VIN = ["mp.VIN"]
VOUT = ["mp.VOUT"]
A = ["m1.IN", "ra.A"]
P = ["m1.OUT", "mp.P"]
VSS = ["m1.VSS", "ra.VSS", "mp.VSS"]
