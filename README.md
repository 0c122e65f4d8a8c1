# aster-tiles

aster-tiles is a Python library of SKY130 layout primitives and of the analog blocks built from
them, for the front end of a capacitive MEMS accelerometer. The core block will be a
switched-capacitor C2V stage whose two-stage amplifier is made of identical slices switched in
parallel, so its supply current follows the full-scale range.

Every cell starts as a Python parameter object. The object is validated when it is made, before any
tool runs. The library then writes Magic Tcl that draws the devices with the kit's own generators,
places them in a matched pattern, routes them, puts them in a guard ring, and writes GDS. The same
object gives the SPICE netlist that LVS compares against.

## Cells

| cell | contents | ports |
|---|---|---|
| `diffpair` | cross-quad pair (AB/BA) inside one or two rings of dummy units and a guard ring | `ga gb da db s b` |
| `mirror` | interdigitated mirror 1:M with the centroids of both sides on the row centre, dummy fingers at both ends, guard ring | `ref out s b` |
| `guardring` | closed contacted tap ring, p+ in the substrate or n+ in an n-well, around one small device | `d g s b` |
| `caparray` | `cap_mim_m3_1` unit capacitors in named groups, common-centroid, inside a ring of dummy units and a p+ guard ring | `G_top G_bot` for each group G, then `b` |

Port `b` is the guard ring, which is also the body of every device inside. Dummy devices have their
gate, source and drain on `b`. Unit A of the pair has gate `ga` and drain `da`. In the mirror, `ref`
is the gate of every finger and the drain of the reference fingers. n devices sit in a p+ ring, p
devices in an n+ ring inside one n-well. In `caparray`, both plates of every dummy unit are on `b`.

## Building a cell

You describe a cell by its parameter object and hand it to `build`, which writes the netlist and
the GDS.

```python
import aster_tiles as at

pair = at.DiffPair(device="pfet_01v8_lvt", w=5.0, l=1.0, fingers=4)
gds = at.build("my_pair", pair, out="build")   # build/gds/my_pair.gds, build/netlist/my_pair.spice
```

A capacitor array takes its unit plate and its groups with their unit counts:

```python
caps = at.CapArray(unit_w=6.92, unit_l=6.92, groups={"cip": 8, "cin": 8, "ccp": 6, "ccn": 6}, columns=7)
```

A value the generator can't draw is refused with a `ParamError` that names the field:

```python
at.Mirror(fingers=1, ratio=3)
# ParamError: ratio: 1:3 with 1 reference fingers gives two odd groups, whose centroids cannot coincide
```

### How a cell is drawn

Each device unit is drawn once by the kit's generator (`sky130::sky130_fd_pr__*_draw` through
`magic::gencell`) as a subcell, and every unit of the cell is an instance of it. The library reads
the unit's bounding box and terminal metal back from the generated `.mag` file. Units stand on a
pitch grid, row by row, with a routing channel below and above every row. In a channel, the
gate straps of the row below rise on met1 to their met2 trunks, and the source and drain strips of
the row above drop on met1 to theirs. Every trunk runs the full width of the array into a met3
spine on the right, one spine a net, and every spine spans the same height, so the two nets of a
matched pair get equal drawn length and equal via counts. A contacted tap strip runs along every
channel and joins the ring at both ends, which keeps every diffusion within the latch-up distance
of a tap. The ports are labels on the spines, and `b` is a label on the ring.

A capacitor array is placed the same way. Its groups are dealt onto pairs of sites that mirror
each other through the array centre, so every group's centroid lies exactly on the centre, and an
odd group takes the centre site. The top plate rises on met4 to a via stack in the channel above,
the bottom plate drops on met3 to its trunk in the channel below, and channels, column gaps and
the spine offset keep 1.3 um of clear space to every plate, as the MiM rules require.

The library's own cells are listed in `tests/cases/grid.toml` (the parameter test grid) and in
`cells.toml` (the datasheet instances). `make gds` builds them all.

### Parameter limits

| object | field | range | note |
|---|---|---|---|
| `DiffPair`, `Mirror` | `device` | `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_lvt` | |
| | `l` | 0.35 um to 4 um | the kit allows 0.15 um on most devices, but below 0.35 um its generator staggers the gate contacts |
| | `w` | 0.42 um to 8 um a finger | |
| `DiffPair` | `fingers` | 2 to 8 a unit, even | even counts put source strips at both ends of every unit |
| | `dummy_ring` | 1 or 2 | rings of dummy units around the quad |
| `Mirror` | `fingers` | 1 to 32 reference fingers | |
| | `ratio` | 1 to 32 | fingers x (1 + ratio) is at most 32; odd fingers with an odd ratio are refused |
| | `end_dummies` | 1 to 4 | at each end |
| `CapArray` | `unit_w`, `unit_l` | 2 um to 30 um, on a 10 nm grid | the generator centres the plate on its origin |
| | `groups` | 2 to 8 lower-case names with 1 to 64 units, 64 in all | at most one odd count, which takes the centre site |
| | `columns` | 0 (nearly square) or 1 to 16 | at most 16 rows follow |
| | `dummy_ring` | 1 or 2 | |
| `GuardRing` | `tap` | `p` or `n` | must suit the devices inside |
| | `width` | 0.45 um to 2 um | |
| | `clearance` | 0.5 um to 5 um | |

Every size must lie on the 5 nm grid, and `kit` must be `sky130A`.

## Commands

| command | what it does |
|---|---|
| `make` | builds the netlist and GDS of every cell under `build/` and runs the sign-off (LEF, symbol, Verilog-A and datasheet views are still open in `signoff/pending`) |
| `make check` | builds the cells and runs the `rings` and `centroid` layout checks on every one |
| `make test` | builds the cells, runs both layout checks, pytest and every `signoff run` |
| `make netlist` | refreshes the committed netlists in `netlist/` from the generator |
| `make lock` | copies the locked specification into `signoff/` |

Each command sets itself up on a fresh machine: it creates `.venv` and installs the package. GDS and
other build outputs are never committed.

## Layout checks

Two checks of the project read every built GDS with KLayout's Python module and prove what DRC, LVS
and extraction cannot show. Each prints one result for each cell, ends with a count, and exits
non-zero on any failure, on a missing or unreadable GDS and on a shape or unit that it cannot
classify.

| check | what it proves | limit |
|---|---|---|
| `rings` | the tap of the guard ring is one closed rectangular loop around every other shape, it carries licon under li and mcon under met1 all round, it is one net with the body port label and no other, and its implant and well suit its kind | at most 1.0 um between neighbouring contacts, edge to edge along the ring |
| `centroid` | each unit read back by its nets equals the pattern that the parameters asked for, each matched group's centroid lies on the array centre, and a full ring of dummies surrounds the array (both row ends for a one-row mirror) | less than one placement step along either axis |

You can run either check alone on any cell table:

```sh
.venv/bin/python -m aster_tiles.checks.rings --gds build/gds tests/cases/grid.toml cells.toml
.venv/bin/python -m aster_tiles.checks.centroid --gds build/gds cells.toml --only caparray_ds
```

The `centroid` check prints the order it read, top row first, with `.` for a dummy. Both checks
also run inside `signoff run` on the planted faults, which they must catch: `ring_gap` (a 1 um break
in every guard ring), `centroid_swap` (one A and one B unit of each pair trade places) and
`caparray_swap` (the first units of the first two capacitor groups trade places).

## Tools

The project needs Magic, Netgen, KLayout and ngspice on `PATH`, the sky130A kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. `signoff run signoff/primitives.toml` judges DRC (the
kit's KLayout deck and Magic's full rules), LVS with device sizes, extraction and the datasheet rows.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed stands in `signoff/pending`, the list of open items, which also holds every row, cell,
view, fault and study of the specification that is not built yet.

## Repository

| path | contents |
|---|---|
| `aster_tiles/` | parameter objects, Magic writer, placer, router and one module per cell |
| `netlist/` | generated schematic netlists, committed with their generator |
| `benches/` | ngspice testbenches of the datasheet rows |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | the design review table and the rules for blocks still to be built |
| `tests/` | pytest, with `cases/` (own inputs) and `fixtures/` (files made by other tools) |
