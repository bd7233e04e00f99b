# Primitives

Each primitive is a generator in `verdrop/primitives/` that draws the GDS with klayout.db and writes the SPICE subcircuit from the same parameters, one instance line per finger, unit or segment. The cells that the regulator will use are listed in `verdrop/cells.py`, built by `make layouts` and signed off in DRC, LVS and extraction by `signoff run signoff/ldo.toml`. Every device row sits inside its guard rings and ends in a dummy at each end. The unit-cell mirrors are described in `doc/mirrors.md`.

| Cell | Devices | Ports | Area, um2 |
|---|---|---|---|
| `verdrop_pass_40` | 40 fingers of nfet_03v3_nvt, 5/0.5 um, two dummies | VIN P VOUT VSS | 300.7 |
| `verdrop_pass_20` | 20 fingers of the same, two dummies | VIN P VOUT VSS | 167.57 |
| `verdrop_npair` | nfet_01v8_lvt, two units of 1.0/1.0 um per device, ABBA | DA DB GA GB S VSS | 60.413 |
| `verdrop_ppair` | pfet_01v8_lvt, two units of 2.0/0.5 um per device, ABBA | DA DB GA GB S VIN VSS | 73.394 |
| `verdrop_divider` | 12 res_xhigh_po_0p35 segments, FB after 6, two dummies | VSENSE FB VSS | 191.03 |
| `verdrop_ra` | 20 segments, two dummies | A VSS | 279.62 |
| `verdrop_rb` | 16 segments, two dummies | VIN B VSS | 235.32 |
| `verdrop_pmirror_svt_8` | pfet_01v8 mirror, 1 diode and 8 output units of 2.0/1.0 um | IN OUT VIN VSS | 187.96 |
| `verdrop_cap_10p` | four stacked cap_mim_m3_1 and cap_mim_m3_2 units of 24.85 um | C VSS | 3006.4 |
| `verdrop_cap_5p` | four stacked units of 17.53 um | C VSS | 1614.6 |
| `verdrop_mim_load` | four cap_mim_m3_1 units of 20 x 20 um, benches only | TOP BOT VSS | 2084.7 |

The areas are the bounding boxes that `signoff run signoff/ldo.toml --only drc,lvs,pex` printed at commit b256e22 (the two capacitors at commit 572043b), where every cell in the table passed DRC, LVS and extraction. The single-transistor rows of the `device` primitive are signed off as parts of the regulator, because their sizes are the regulator's.

## Pass array

The pass device is a single row of `sky130_fd_pr__nfet_03v3_nvt` fingers, W = 5 um and L = 0.5 um, with the drain on VIN, the source on VOUT and the body on the substrate. A native device needs diffusion, poly, nsdm and lvtn inside thick oxide (hvi), plus the native marker 81/60 over each gate and the hvntm implant. The hvi covers the whole cell with its ring, so a neighbouring cell must keep 0.7 um from it to its own hvi or n-well.

The diffusion regions alternate VOUT and VIN, so with an even finger count both ends of the row are VOUT. Each end gets one more finger of the same size on an extra VOUT region, with its gate on VSS. These dummies carry no current because their source and drain are the same net. A dummy between VOUT and a VSS region would not do, because a native device conducts at VGS = 0 (see the listed miss on this figure in `tests/misses.md`), and its leakage would add to the quiescent current.

Every region is strapped on met1 and dropped to a met2 bus. VOUT covers the lower half of the row and VIN the upper half, and the gate bus runs on li and met1 above the row to the P pad. For 40 fingers at 5 mA, a hand estimate with evenly spread current gives 3.7 mV along the VOUT bus and 3.2 mV along VIN. The P, VIN and VOUT pins lie inside the ring, so the level above reaches them with vias.

The array is sized against the vout row at VIN = 1.6 V and 5 mA, where P must stay 0.1 V below VIN for the drain of M5. The `pass_dc` bench holds VOUT at 1.2 V, feeds the drain from the corner's supply, sweeps each gate and prints the gate voltage for 5 mA and 2 uA. The table below is from `signoff sim signoff/ldo.toml pass_dc --schematic` at commit b256e22.

| Corner | 40 fingers, 5 mA | 40 fingers, 2 uA | 20 fingers, 5 mA | 20 fingers, 2 uA |
|---|---|---|---|---|
| tt | 1.373 | 0.927 | 1.553 | 0.952 |
| ss_cold | 1.482 | 1.110 | 1.651 | 1.130 |
| ff_hot | 1.231 | 0.666 | 1.434 | 0.699 |
| sf_cold | 1.359 | 1.000 | 1.514 | 1.019 |
| fs_hot | 1.438 | 0.831 | 1.727 | 0.864 |

The pass arrays are extracted with wire resistance. On the extracted cells (`python -m verdrop.passdc --extracted`, run by `make characterise`, at commit 8b9eff3) the 5 mA gate voltage of the 40-finger array rises by 6.3 mV (tt) to 7.6 mV (fs_hot), to 1.489 V at ss_cold, because the sources sit higher by the drop in the buses, contacts and straps. Note that this is about twice the hand estimate for the VOUT bus alone.

The 40-finger array needs at most 1.482 V on the schematic and 1.489 V extracted, both at ss_cold, which leaves 118 and 111 mV for M5. The 20-finger array needs 1.651 V at ss_cold and 1.727 V at fs_hot, both above VIN, so the halved array cannot hold VOUT at 5 mA there. That is what the planted fault `half_pass_fingers` will rely on once the regulator exists. The architecture's own figure for the half array at fs_hot is 1.63 V. A single 100 um device gives 1.653 V at that corner, so most of the difference comes from simulating the array as twenty 5 um fingers.

`tests/test_pass_dc.py` checks the bench at ss_cold against the one-finger sweep of the sizing code scaled to 40 fingers (the same 1.4821 V) and against the architecture's 1.48 V. A factor of 2 in width moves the figure by 0.17 V there, far outside either tolerance.

## Common-centroid pair

The pair holds two devices A and B with a common source S. Each unit is two gate fingers of W/2 that share the unit's drain, with the sources outside. The units stand in ABBA order along one row (ABBAABBA for four units a device), so both devices share one centroid. The row reads S, dummy, S, A, DA, A, S, B, DB, B, S, B, DB, B, S, A, DA, A, S, dummy, S. The dummies sit between two S regions with their gates on the ring net (VSS for NMOS, VIN for PMOS).

S, DA and DB run on met2 buses the length of the row, with S in the middle and DA and DB 0.45 um either side. The A gates are contacted above the row and the B gates below, each on its own li and met1 bus. DA and DB, and GA and GB, carry equal metal in every layer, and Magic's extraction gives them wiring capacitances within 0.02 fF of each other in `verdrop_npair` and within 0.01 fF in `verdrop_ppair`. The rings are those of the mirrors.

## Divider ladder

The divider, RA and RB are ladders of identical `sky130_fd_pr__res_xhigh_po_0p35` segments, each 13.585 um long. By the kit's equation a segment is 99,989 ohm at the nominal corner, of which 224 ohm are its two heads. The segments stand side by side as vertical poly bars, 0.21 um apart, and are joined in series by li links alternately at the top and the bottom. Each head holds one licon slot of 0.19 by 2.0 um. One more bar at each end of the row is a dummy with both heads tied to the p-tap ring, so it carries no current.

| Cell | Segments | Nominal resistance | Target |
|---|---|---|---|
| `verdrop_divider` | 12, FB after 6 | 1,199,872 ohm | 1.2 MOhm, beta = 0.5 |
| `verdrop_ra` | 20 | 1,999,787 ohm | 2.0 MOhm |
| `verdrop_rb` | 16 | 1,599,829 ohm | 1.6 MOhm |

The three cells take 706 um2 together. The bars carry the URPM marker, because Magic reads RPM as res_high_po. A one-point `.op` of the divider at tt with 1.2 V on VSENSE gives FB = 0.60010 V and 1.0004 uA, against a hand figure of 1.0001 uA.

Note that ngspice applies no temperature coefficient to the body of res_xhigh_po, because the kit writes the body's value as an expression of its own voltage. A segment reads 0.9996 times its 25 C value at 125 C where the kit's model card asks for 0.78. Every simulated figure that rests on these resistors therefore lacks about -25% of resistance at 125 C and +17% at -40 C, and the sizing must carry that drift by hand. The case is listed in `tests/misses.md`.

## MIM load array

The benches load VOUT with `verdrop_cload`, a netlist-only subcircuit of 256 `sky130_fd_pr__cap_mim_m3_1` units with a parameter `cload`. The kit gives a unit C = ca (w + dw)(l + dw), where `sw_cap_mim_ca` and `sw_cap_mim_dw` move with the cap corner. The unit side is therefore written as the expression sqrt(cload / (256 ca)) - dw, which ngspice evaluates with the corner's own parameters, so the load is exactly `cload` at every corner. Between 50 and 300 pF the sides run from 9.11 to 25.60 um, inside the 2 to 30 um that the kit's own MIM generator accepts. The top plate is the model's first terminal.

`tests/test_mimload.py` measures the load with a one-point `.ac` at 1 MHz at each corner of the specification, for 50 and 300 pF, and fails beyond 1%. Every figure reads 50.000 and 300.000 pF. The same units sized at the nominal corner only read 56.80 pF for 50p and 337.10 pF for 300p at ss_cold.

`verdrop_mim_load` is the drawn form of the same unit: four 20 x 20 um units on one met3 plate, a met4 top plate over a full via3 array and a p-tap ring. It is signed off so that the load can be drawn, and it is never placed inside the regulator. Because signoff replaces a listed cell with its extraction in every bench, the benches use `verdrop_cload` through `[spice] include` in `signoff/ldo.toml`.

## Single transistors

`verdrop/primitives/device.py` draws one device of any number of parallel fingers (nfet_01v8_lvt, nfet_01v8, pfet_01v8_lvt or pfet_01v8) in one row, with the ports D G S VSS for NMOS and D G S W VSS for PMOS, where W is the n-well and its n-tap ring. Drain and source regions alternate, and each end of the row gets a dummy on an extra region of the end's own net, with its gate on the ring net. A dummy copies the finger length up to 1 um, because only the edge next to the end finger matters. The source bus runs below the row and the drain bus above it, both on met1, and every pin is a met1 box of at least 0.4 by 0.4 um. The finger length is limited to 20 um, because the kit's combined model library has no bin past that length.

## Compensation capacitors

C_G and C_Z of the regulator are stacked MIMs: a cap_mim_m3_1 unit (met3 under met4) and a cap_mim_m3_2 unit (met4 under met5) on one footprint, so a unit gives about 4 fF per um2. The shared met4 plate is the signal C, and the met3 and met5 plates are VSS, joined over the ring's right side. The kit's DRC decks allow capm2 over capm as long as each via3 field stays inside its capm2. Both kit models use the same `sw_cap_mim_ca` and `sw_cap_mim_dw`, and each cell is within 0.03% of its target at the nominal corner, which a one-point `.ac` in `tests/test_mimcap.py` agrees with to 1%. C is reached through a 1.5 um met4 tab on the left edge, outside the ring. Unrelated met3 and met4 are kept 1.34 um from the plates, as Magic asks.

Note that Magic's extraction adds the met3 to met4 and met4 to met5 overlap capacitance of the plates to the kit's MIM model, 408 fF on `verdrop_cap_10p` and 210 fF on `verdrop_cap_5p`, so the extracted capacitors read about 4% high.

## Layout rule script

`python -m verdrop.rules` checks every GDS for rings and dummies. Every transistor, resistor body (poly under the 66/13 marker) and MIM (capm or capm2) must lie inside a closed tap ring of its body type. At each end of every diffusion row the gate must belong to a dummy, whose source and drain are one net and whose gate is on a tap net. Resistor bars of equal length side by side form a row, and its first and last bar must each have both ends on a tap net. `tests/test_rules.py` removes an end dummy from a pass array, a ladder and a pair, leaves the outer region of a pass-array dummy without contacts, opens a ladder dummy's head, and opens the ring around a ladder and around the MIM tile. Each of these must fail, and every cell of `verdrop/cells.py` must pass.
