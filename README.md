# Verdrop

Verdrop is a Python library of SKY130 layout primitives and an array compiler. Its first block is a capacitorless regulator with a native NMOS pass array (VIN 1.6 to 2.0 V, VOUT 1.2 V, 0 to 5 mA, CL 50 to 300 pF), built for least area. A 6T SRAM array fed by that rail follows.

Every primitive is a generator that writes the GDS and the SPICE subcircuit of a cell from one set of parameters. The cells built so far are the primitives of the regulator, each inside its guard rings and with a dummy at both ends of every row.

| Cell | Devices | Ports |
|---|---|---|
| `verdrop_nmirror_8` | nfet_01v8_lvt, 1 diode unit and 8 output units of 1.0/1.0 um | IN, OUT, VSS |
| `verdrop_pmirror_8` | pfet_01v8_lvt, 1 diode unit and 8 output units of 2.0/1.0 um | IN, OUT, VIN, VSS |
| `verdrop_pmirror_svt_8` | pfet_01v8, as above | IN, OUT, VIN, VSS |
| `verdrop_pass_40`, `verdrop_pass_20` | nfet_03v3_nvt, 40 or 20 fingers of 5/0.5 um | VIN, P, VOUT, VSS |
| `verdrop_npair`, `verdrop_ppair` | nfet_01v8_lvt or pfet_01v8_lvt, common-centroid pair in ABBA order | DA, DB, GA, GB, S, (VIN,) VSS |
| `verdrop_divider`, `verdrop_ra`, `verdrop_rb` | res_xhigh_po ladders of 1.2, 2.0 and 1.6 MOhm | VSENSE, FB, VSS; A, VSS; VIN, B, VSS |
| `verdrop_mim_load` | cap_mim_m3_1 tile, for benches only | TOP, BOT, VSS |

The benches load VOUT with `verdrop_cload`, a netlist of MIM units sized for `cload` at each corner's capacitor parameters. The mirror unit sizes are argued in `doc/mirrors.md`, the other primitives are described in `doc/primitives.md`, and the findings of the design reviews are in `doc/design_review.rst`.

The regulator is compiled from one placement description, `designs/ldo/ldo.toml`, by `python -m verdrop.compiler`, which writes both the flat netlists (`designs/ldo/verdrop_ldo_core.spice` and `verdrop_ldo.spice`, committed) and the tiled, routed GDS. `verdrop_ldo_core` has the ports VIN, VOUT, VSS, VREF, VSENSE and ISENSE, and `verdrop_ldo` is the core with VSENSE and ISENSE joined to VOUT in metal. The compiler is described in `doc/compiler.md` and the circuit in `doc/regulator.md`.

The regulator is judged by five ngspice benches on its extracted netlists at the five corners of the specification. `benches/dc.sp` starts from the operating point with the load of the row, waits 5 us and reads VOUT and Iq over the next 40 us, and repeats a run whose op is false or still drifting as a power-up, `benches/step.sp` starts from the operating point and drives a train of 0 to 5 mA load edges with re-steps at 100 ns to 5 us after a release, and prints the worst undershoot and overshoot once every checked window has settled, and `benches/startup.sp` ramps VIN from 0 V in 1 us into a resistive load and prints the time until VOUT stays within 1.2 V +-5%. `benches/vloop.sp` and `benches/iloop.sp` break the voltage loop at VSENSE and the current loop at ISENSE of `verdrop_ldo_core`, inject a series voltage and a shunt current there, and `verdrop/regulator/loopread.py` prints the margin at the last falling 0 dB crossing. The extracted netlist is the project's own (`make extract`, `scripts/extract.tcl`): Magic's capacitance everywhere and wire resistance on VIN and VOUT only, which sign-off accepts in place of its own and which simulates about three times faster. For the core, which the loop probes use, `verdrop/regulator/netreduce.py` then eliminates the resistor networks' inner nodes exactly, which makes an op about four times faster. The benches, their reading rules and their figures are in `doc/regulator.md`.

The next current amplifier is chosen in the load-step study (`doc/step_study.md`). Its candidates are placement descriptions in `designs/ldo/study/`, and `scripts/step_study.py` compiles a candidate and runs the step and dc benches or the loop probes `benches/iloop.sp` and `benches/vloop.sp` on its schematic, one `signoff sim` per corner and point, for example `.venv/bin/python scripts/step_study.py designs/ldo/study/c1h_variant.toml --bench step --corner tt --at vdd=1.6 --at cload=50p --model`. With `--model` it prints the turn-on model's first undershoot and overshoot (`verdrop/sizing/stepmodel.py`) beside the bench's.

The regulator is sized by `verdrop/sizing/`: the Type III equations of the thesis with sympy, a small-signal model of the folded current amplifier solved by lcapy, and device sweeps of the kit's models at every corner. Each expression is checked against ngspice on a controlled-source netlist, and the first proposal is written to `designs/ldo/sizing.toml` for the compiler. `doc/sizing.md` gives the proposal, its reasons and its figures.

## Getting started

You need ngspice, Magic, Netgen and KLayout on PATH, the sky130A kit under `$PDK_ROOT`, Python 3.11 as `python3`, and `signoff`, the sign-off command that the project needs and does not ship.

```
make          # build every layout and netlist, check rings and dummies, run the sign-off
make test     # the same, with the tests
```

Only a last line of SIGNOFF PASS means the project is signed off.

The first run makes `.venv` from `pyproject.toml` and installs the Python packages there, and later runs reuse it until `pyproject.toml` changes. A missing tool or kit stops the build at once with one line that names it, such as `error: ngspice is not on PATH`. SIGNOFF OPEN means that every failure is on `signoff/pending`, the one list of figures not yet met and of rows, cells and faults not yet built. `.ci/run` installs the system packages it uses and runs `make test` on a clean clone with an empty HOME, prints `signoff/pending` and `tests/misses.md`, prints the table of the sizing model's loop figures against the probes (`python -m verdrop.regulator.factors`, `doc/sizing.md`), which fails CI where a compared row lies outside a ratio of 0.5 to 2 or 15 degrees, and prints the time of every stage.

## Make targets

| Target | What it does |
|---|---|
| `make layouts` | writes `build/gds/*.gds` and `build/spice/*.spice`, and compiles the regulator into `build/ldo/` and `build/gds/` |
| `make extract` | extracts `verdrop_ldo` and `verdrop_ldo_core` into `build/pex/` with `scripts/extract.tcl`, wire resistance on VIN and VOUT only |
| `make sizing` | sweeps the device fingers at every corner into `build/sizing/op/` and writes `build/sizing/sizing.toml` |
| `make views` | copies the fresh netlists, the regulator's netlists and the sizing file over the committed ones in `designs/` |
| `make rules` | runs the ring and dummy check, `python -m verdrop.rules`, on every GDS |
| `make test` | the layouts, the sizing sweeps, pytest, the rule check, the extraction and the sign-off |
| `make venv` | makes `.venv` from `pyproject.toml`, only when that file has changed |
| `make pexcompare` | runs the op at 5 mA and one load step at tt and fs_hot on the schematic, sign-off's rc extraction and the own extraction, and fails if the own one differs from sign-off's by more than 0.5 mV in VOUT or 5 mV in undershoot, outside CI |
| `make characterise` | mirror gain and leakage, every loop figure of the sizing proposal, the device-facts table and the pass array's gate voltages on the extracted cells, at the five corners, outside CI |

## Layout rule script

Extraction cannot see a guard ring or a dummy, so `python3 -m verdrop.rules FILE.gds ...` checks them on the GDS. Every transistor must lie inside a closed tap ring of its body type (p-tap for NMOS, n-tap for PMOS), every resistor body, MIM and n-well inside a closed p-tap ring, and each ring must be closed in tap, li and met1 with licon and mcon on all four sides. The first and last gate of every diffusion row must be a dummy whose source and drain are one net and whose gate is tied to a tap. The first and last bar of every resistor row must have both ends on a tap. The command prints each fault with its cell and place, and exits with 1 on a fault and on a missing, unreadable or empty GDS.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| `open_ring` | `tests/faults/open_ring.patch` drops one segment of every guard ring | `make rules` |
| `half_pass_fingers` | `tests/faults/half_pass_fingers.patch` cuts the pass array from 40 to 20 fingers | `spec:vout` (1.6 V and 5 mA at fs_hot) |

Signoff plants each fault in a copy of the project and checks that the named command fails.

Three more patches are written and compile (`tests/test_faults.py`), but have no `[[fault]]` entry yet, because the row each must fail still fails on the clean design (`signoff/pending`): `short_ra` joins node A to VSS and must fail `spec:iloop_pm`, `m5_single_unit` keeps one M5 unit of three and must fail `spec:undershoot`, and `no_gate_floor` removes the floor clamp and must fail `spec:undershoot` on a re-step after a release.
