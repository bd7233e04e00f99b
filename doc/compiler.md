# Placement compiler

A block is described once, in a TOML placement description under `designs/`. The compiler reads it and writes both the flat SPICE subcircuit of the block and its tiled, routed GDS, so every ratio and finger count has a single source.

```
python -m verdrop.compiler designs/ldo/ldo.toml --spice build/ldo --gds build/gds
```

`make layouts` runs it for the regulator, and `make views` copies the fresh netlists over the committed ones in `designs/ldo/`, whose header names the compiler and the description.

## Description

| Table | Fields | Meaning |
|---|---|---|
| `[block]` | `name`, `ports` | the block's cell name and its ports, in the order of its subcircuit |
| `[[top]]` | `name`, `join` | a cell made of the block with some ports joined to others by metal, for example `{VSENSE = "VOUT"}` |
| `[units.NAME]` | `device`, `w`, `l` | a unit size in um, named by the groups |
| `[[group]]` | `name`, `primitive`, `unit`, `count`, `place` | one tile: a primitive generator, its unit, its count and its `[column, row]` in the tile grid |
| `[nets]` | `NET = ["group.PORT", ...]` | every port of every group on exactly one net, and a block port by its own name |
| `[routing]` | `width = {NET = um}` | tracks and stubs wider than the default 0.4 um, for the supply and output nets |

The primitives and what their count means:

| Primitive | Generator | Ports | Count |
|---|---|---|---|
| `pass` | `passarray` | VIN P VOUT VSS | fingers |
| `mirror` | `mirror` | IN OUT VSS, or IN OUT VIN VSS for PMOS | output units (the diode unit is added) |
| `pair` | `pair` | DA DB GA GB S VSS, or with VIN for PMOS | units per device, even |
| `ladder` | `ladder` | the names in `taps`, and VSS | segments |
| `device` | `device` | D G S VSS, or D G S W VSS for PMOS | fingers |
| `cap` | `mimcap` | C VSS | stacked MIM units |

A group may carry the extra fields of its primitive (`taps` for a ladder, `columns` for a cap). Nothing else is accepted.

## Checks

The whole description is read and checked before anything is written, and the first fault stops the compiler with the file, the line and the field, for example:

```
error: designs/ldo/ldo.toml:34: primitive: unknown primitive 'resistor'; known: cap, device, ladder, mirror, pair, pass
```

It refuses a file that is not TOML, a missing field, an unknown table or field, an unknown primitive or unit, a unit whose device the primitive does not take, a count below 1, two groups on one tile, a pin of an unknown group or port, a pin on two nets, a port on no net, a net with only one pin (a block port counts as a pin), a block port with no net, and a join that does not name two block ports. Each generator also checks its own spec, and its message is passed on with the group's line. `tests/test_compiler.py` holds one case of each kind from `tests/cases/`.

## Netlist

Each group's generator writes its subcircuit with one line per finger, unit or segment. The compiler inlines these lines, prefixes every instance with the group's name (`Xm5_OUT3`), puts the ports on the block's nets and renames inner nets to `group_net`. No subcircuit of the project's own is instantiated, so no `m=` can be dropped. A top cell is a subcircuit with one instance of the block and its joined ports tied together.

## Layout

Each group is drawn by its generator as a tile cell named `BLOCK_GROUP`, with its own rings and dummies. The tile's labels are read to find each port's pin (the merged metal under the label) and are then removed, so that only the block's own ports carry labels in the flat layout. Each row of the grid is packed from the left in column order, with the tiles 1.5 um apart and bottom aligned, so a wide or tall tile only widens or raises its own row.

The tiles draw nothing above met2 except the MIM capacitors, so the routing runs over them. Every net gets one horizontal met4 track, placed as near the middle of its pins as it fits beside the other tracks, 0.3 um apart, and at least 0.5 um from any tile that draws met4 of its own. Wide nets (the supply and output) are placed first. From each pin a via stack rises to met3, and a vertical met3 stub runs from the pin to its track. The router lands each pad where it clears the tile's other metal by the metal spacing (0.28 um from metal wider than 3 um), letting a pad hang over a narrow strap or a ring by all but 0.05 um, and it keeps every stub 0.3 um from every other stub and 1.34 um from any MIM plate. Where no straight column is free, it jogs on met2 to the nearest free one. A pin it cannot reach, or a track with no free row, stops the compiler with the pin's or net's name. Block ports end on met4 at the left edge, where they carry their labels. In a top cell each join is a met3 strap with via3 at both ends between the two tracks, left of the block.

Changing one group's count changes that group's device lines and that tile's gates by the same number and leaves every other tile as it was, shape for shape (`tests/test_compiler.py::test_one_count_changes_one_group_only`). The routing over the tiles follows the new tile sizes.
