# Listed misses of own tests

Cases of the project's own tests that fail and stay in the suite are listed here with what they show and why they are not mended. Each is marked `xfail(strict=True)`, so it does not fail CI, and it will fail CI once it starts to pass.

| Case | What it shows | Why it is not mended |
|---|---|---|
| `tests/test_device_facts.py::test_plan_figure[nfet_03v3_nvt current at VGS = 0, 125 C, least]` | The plan gives 11 to 18 uA per um for the native device at VGS = 0 and 125 C. One 5 um finger with its drain at 1.6 V and its source at 1.2 V carries 4.95 uA per um at fs. | The figure is the plan's, not the kit's. The pass array is sized from the kit's sweeps, so nothing rests on it. Parallel devices of 5 and 10 um gave 5.9 to 17.5 uA per um, so the plan's figure may come from another width or drain voltage. |
| `tests/test_device_facts.py::test_plan_figure[nfet_03v3_nvt current at VGS = 0, 125 C, greatest]` | The greatest of the five processes is 15.89 uA per um at sf, against 18 in the plan. | As above. |
| `tests/test_ladder.py::test_unit_follows_the_body_temperature_coefficient` | The kit's res_xhigh_po body model card gives tc1 = -2.47e-3 and tc2 = 2.7e-6, so a unit should read 0.78 times its 25 C value at 125 C. ngspice 45 gives 0.9996. The body resistor's value is an expression of its own voltage, and the temperature coefficients are not applied to it. | The model is the kit's and the simulator is the project's, so neither is changed. Every simulated figure that rests on an xhigh_po resistor (RA and RB thresholds, bias currents made from VREF and a resistor) therefore misses about -25% of resistance at 125 C and about +17% at -40 C, and the sizing must carry that drift by hand. |
| `tests/test_regulator.py::test_full_load_kick_settles` | At tt, 1.8 V, 5 mA and 50 pF, a load kick of 60 uA leaves 2.3 mV peak to peak on VOUT 7 to 11 us later, at about 3 to 4 MHz, while at 10 uA and 300 pF the ripple is 0.16 mV. Longer runs of the same kick at 0.1, 1 and 5 mA, 50 and 300 pF, ring on for 40 us with G still, so the current loop, not the voltage loop, holds a limit cycle. | The sizing's small-signal model gives the current loop its margin at rest, and this ringing comes from the mirrors switching fully on and off around the weak 1/100 pull-down of MS3. Mending it is a change of the current amplifier, which the load-step study makes. The step bench on the extracted cell sees the same cycle: after every release VOUT stays more than 2 mV from its dc value for the whole 12 us window at all five corners, and the dc bench read up to 15.7 mV peak to peak of ripple with a load at sf_cold when it started from a power-up, against at most 8.4 mV from the op (doc/regulator.md). |
| `tests/test_regulator.py::test_dc_point_at_fs_hot_full_load_regulates` | At fs_hot, 1.6 V and 5 mA, the operating point without Newton's first iteration settles at VOUT = 0.852 V with P = Z and FB = 0.426 V, a point that satisfies the circuit. Plain Newton at the same point finds 1.2009 V. | The benches do not use this op. The dc and step benches take their op from source stepping, which lands at 1.2006 V at fs_hot, 1.6 V and 5 mA, within 0.5 mV of the power-up that the dc bench used before (`tests/test_regulator.py`), and the start-up bench's power-up ends at 1.2006 V there at 0 and 5 mA. Where an op does land on a low point, the dc bench prints it and the vout row fails (`tests/test_bench_statements.py::test_low_dc_point_from_the_op_fails_the_vout_row`). Whether a load step can reach the low point is for the step bench, whose trains do not settle yet. |
