# Listed misses of own tests

Cases of the project's own tests that fail and stay in the suite are listed here with what they show and why they are not mended. Each is marked `xfail(strict=True)`, so it does not fail CI, and it will fail CI once it starts to pass.

| Case | What it shows | Why it is not mended |
|---|---|---|
| `tests/test_device_facts.py::test_plan_figure[nfet_03v3_nvt current at VGS = 0, 125 C, least]` | The plan gives 11 to 18 uA per um for the native device at VGS = 0 and 125 C. One 5 um finger with its drain at 1.6 V and its source at 1.2 V carries 4.95 uA per um at fs. | The figure is the plan's, not the kit's. The pass array is sized from the kit's sweeps, so nothing rests on it. Parallel devices of 5 and 10 um gave 5.9 to 17.5 uA per um, so the plan's figure may come from another width or drain voltage. |
| `tests/test_device_facts.py::test_plan_figure[nfet_03v3_nvt current at VGS = 0, 125 C, greatest]` | The greatest of the five processes is 15.89 uA per um at sf, against 18 in the plan. | As above. |
| `tests/test_ladder.py::test_unit_follows_the_body_temperature_coefficient` | The kit's res_xhigh_po body model card gives tc1 = -2.47e-3 and tc2 = 2.7e-6, so a unit should read 0.78 times its 25 C value at 125 C. ngspice 45 gives 0.9996. The body resistor's value is an expression of its own voltage, and the temperature coefficients are not applied to it. | The model is the kit's and the simulator is the project's, so neither is changed. Every simulated figure that rests on an xhigh_po resistor (RA and RB thresholds, bias currents made from VREF and a resistor) therefore misses about -25% of resistance at 125 C and about +17% at -40 C, and the sizing must carry that drift by hand. |
