# aster-tiles

aster-tiles is a Python library of SKY130 layout primitives and of the analog blocks built from
them, for the front end of a capacitive MEMS accelerometer. The core block will be a
switched-capacitor C2V stage whose two-stage amplifier is made of identical slices switched in
parallel, so its supply current follows the full-scale range.

Every cell starts as a Python parameter object. The object is validated when it is made, before any
tool runs. The library then writes Magic Tcl that draws the devices with the kit's own generators,
places them in a matched pattern, routes them, puts them in a guard ring, and writes GDS. The same
object gives the SPICE netlist that LVS compares against, with one `nf=1` instance for every finger,
because the kit's ngspice models pick their bin by the total W of an instance.

## Cells

| cell | contents | ports |
|---|---|---|
| `diffpair` | cross-quad pair (AB/BA) inside one or two rings of dummy units and a guard ring | `ga gb da db s b` |
| `mirror` | interdigitated mirror 1:M with the centroids of both sides on the row centre, dummy fingers at both ends, guard ring | `ref out s b` |
| `guardring` | closed contacted tap ring, p+ in the substrate or n+ in an n-well, around one small device | `d g s b` |
| `caparray` | `cap_mim_m3_1` unit capacitors in named groups, common-centroid, inside a ring of dummy units and a p+ guard ring | `G_top G_bot` for each group G, then `b` |
| `resistor` | one to four matched `res_xhigh_po` resistors of series segments, interleaved in one row between dummy segments, p+ guard ring | `pK nK` for each resistor K, then `b` |
| `pnp3x3` | nine `pnp_05v5` cells of the kit, the centre unit and the eight around it as one device, optional ring of dummy units, p+ guard ring | `e1 e8 base c` |

Port `b` is the guard ring, which is also the body of every device inside. Dummy devices have their
gate, source and drain on `b`. Unit A of the pair has gate `ga` and drain `da`. In the mirror, `ref`
is the gate of every finger and the drain of the reference fingers. n devices sit in a p+ ring, p
devices in an n+ ring inside one n-well. In `caparray`, both plates of every dummy unit are on `b`,
and in `resistor` both ends of every dummy segment. In `pnp3x3` the guard ring is the collector
`c`, which is the substrate, and every dummy unit has its emitter and base on `c`.

## Building a cell

You describe a cell by its parameter object and hand it to `build`, which writes the netlist and
the GDS.

```python
import aster_tiles as at

pair = at.DiffPair(device="pfet_01v8_lvt", w=5.0, l=1.0, fingers=4)
gds = at.build("my_pair", pair, out="build")   # build/gds/my_pair.gds, build/netlist/my_pair.spice
```

`build` can be called any number of times in one process. A mirror takes its reference fingers
and ratio, and a guard ring on its own wraps one small device of its kind:

```python
tail = at.Mirror(device="nfet_01v8", w=2.0, l=2.0, fingers=2, ratio=4)
at.build("my_tail", tail, out="build")
at.build("my_ring", at.GuardRing(tap="n"), out="build")
```

A capacitor array takes its unit plate and its groups with their unit counts:

```python
caps = at.CapArray(unit_w=6.92, unit_l=6.92, groups={"cip": 8, "cin": 8, "ccp": 6, "ccn": 6}, columns=7)
at.build("my_caps", caps, out="build")
```

A resistor takes its segment size and count, and a pnp array the kit cell:

```python
rc = at.Resistor(width=0.69, length=1.59, segments=8, resistors=2)   # two 40 kohm resistors, ABBA
core = at.PnpArray(device="pnp_05v5_W3p40L3p40")
at.build("my_rc", rc, out="build")
at.build("my_core", core, out="build")
```

A value the generator can't draw is refused with a `ParamError` that names the field:

```python
at.Mirror(fingers=1, ratio=3)
# ParamError: ratio: 1:3 with 1 reference fingers gives two odd groups, whose centroids cannot coincide
at.DiffPair(w=3.655)
# ParamError: w: 3.655 um is off the 10 nm gate grid, because the generator centres it on its origin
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

A resistor row holds its segments at the kit generator's 0.48 um spacing. Matched resistors follow
each other as ABBA (or ABAB when you ask), and a dummy segment stands at each end. Each resistor runs
left to right, its segments joined alternately at the top and the bottom by met2 links, which share
as few tracks as keep them apart. The port trunks and the `b` trunk run the full width to their
spines, as in the other cells.

The pnp array places the kit's fixed `pnp_05v5` cell, as the kit's device generator does, in a unit
that adds met1 pads over two base contacts. Emitters rise on met1 to the channel above each row and
the base pads drop to the channel below. The collector rings of the kit cell tap the substrate,
which the guard ring also ties to `c`.

The library's own cells are listed in `tests/cases/grid.toml` (the parameter test grid) and in
`cells.toml` (the datasheet instances). `make gds` builds them all.

### Parameter limits

| object | field | range | note |
|---|---|---|---|
| `DiffPair`, `Mirror` | `device` | `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_lvt` | |
| | `l` | 0.35 um to 4 um, on a 10 nm grid | the kit allows 0.15 um on most devices, but below 0.35 um its generator staggers the gate contacts |
| | `w` | 0.42 um to 8 um a finger, on a 10 nm grid | the generator grows the gate by half of W and of L each way from its origin, so an odd count of 5 nm steps is drawn one step larger |
| `DiffPair` | `fingers` | 2 to 8 a unit, even | even counts put source strips at both ends of every unit |
| | `dummy_ring` | 1 or 2 | rings of dummy units around the quad |
| `Mirror` | `fingers` | 1 to 32 reference fingers | |
| | `ratio` | 1 to 32 | fingers x (1 + ratio) is at most 32; odd fingers with an odd ratio are refused |
| | `end_dummies` | 1 to 4 | at each end |
| `CapArray` | `unit_w`, `unit_l` | 2 um to 30 um, on a 10 nm grid | the generator centres the plate on its origin |
| | `groups` | 2 to 8 lower-case names with 1 to 64 units, 64 in all | at most one odd count, which takes the centre site |
| | `columns` | 0 (nearly square) or 1 to 16 | at most 16 rows follow |
| | `dummy_ring` | 1 or 2 | |
| `Resistor` | `width` | 0.35, 0.69, 1.41, 2.85 or 5.73 um | the kit's `res_xhigh_po` widths |
| | `length` | 0.51 um to 40 um a segment, on a 10 nm grid | the kit allows 0.5 um, but the generator then draws a 0.34 um body, which fails P+poly.1a |
| | `segments` | 1 to 32 a resistor, 64 in the row | |
| | `resistors` | 1 to 4 | |
| | `order` | `abba` or `abab` | ABAB of three or more resistors, and one segment each of three or more, are refused, because their centroids lie a step apart |
| | `end_dummies` | 1 to 4 | at each end |
| `PnpArray` | `device` | `pnp_05v5_W3p40L3p40` or `pnp_05v5_W0p68L0p68` | |
| | `dummy_ring` | 0 or 1 | |
| `GuardRing` | `tap` | `p` or `n` | must suit the devices inside |
| | `width` | 0.45 um to 2 um | |
| | `clearance` | 0.5 um to 5 um | |

Every size must lie on the 5 nm grid, and `kit` must be `sky130A`.

## Commands

| command | what it does |
|---|---|
| `make` | builds the netlist, GDS, LEF, symbol and Verilog-A views of every cell under `build/` and runs the sign-off |
| `make gds` | builds every cell's GDS and netlist, assembles the slice into `build/gds/slice.gds` and draws `build/slice.png` |
| `make check` | builds the cells and the slice and runs the `rings` and `centroid` layout checks on every one, and at block level on the slice |
| `make views` | writes the LEF abstracts (`build/lef`), the xschem symbols (`build/sym`) and the compiled models (`build/osdi`) |
| `make test` | builds the cells, the slice netlist and the views, runs both layout checks, the sizing smoke, pytest and every `signoff run` (primitives, then slice), and checks the datasheet pages against the run |
| `make slice` | writes the amplifier slice's netlist to `build/netlist/slice.spice` |
| `make netlist` | refreshes the committed netlists in `netlist/`, the slice's among them, from the generators |
| `make refresh` | refreshes the committed netlists, LEF abstracts and symbols |
| `make size` | runs the slice sizing study (`TRIALS=200` by default) and its confirmation runs, and writes `doc/sizing_results.rst` and the plot `build/size/pareto.png` |
| `make size-smoke` | runs two trials of the same study on two corners, as CI does |
| `make mc` | runs `N=300` mismatch samples of the slice at tt and writes `doc/slice_mc.md`, which is not a sign-off |
| `make datasheets` | writes the pages and pictures in `doc/datasheets/` from the last `signoff run` |
| `make lock` | copies the locked specification into `signoff/` |

Each command sets itself up on a fresh machine: it creates `.venv` and installs the package. GDS and
other build outputs are never committed.

## Views

Every cell has six views. The netlist, LEF and symbol are generated from the parameter object and
committed, and `signoff run` fails when a committed one differs from the one just built.

| view | file | made by |
|---|---|---|
| netlist | `netlist/CELL.spice` | `aster_tiles.builder netlist` |
| layout | `build/gds/CELL.gds` | `aster_tiles.builder gds` (Magic), never committed |
| LEF | `lef/CELL.lef` | `aster_tiles.views.lef`, Magic's `lef write -nomaster -toplayer` |
| xschem symbol | `sym/CELL.sym` | `aster_tiles.views.symbol` |
| Verilog-A model | `va/KIND.va`, compiled to `build/osdi/KIND.osdi` | OpenVAF, through `make osdi` |
| datasheet | `doc/datasheets/KIND.md` and `KIND.png` | `aster_tiles.views.datasheet`, from the outputs of `signoff run` |

In the LEF, each port is a pin on the top metal of its net, which is the met3 or met4 trunk that
the cell routes the port on (the met1 ring for a ring port). All other metal, the net's own straps
included, is obstruction, so a router lands only on the trunk and keeps the matched routing. The
size is the GDS bounding box. The `lef` check of `signoff run` judges every abstract but lets a
SIZE smaller than the GDS pass, so the size is held by the project's own check. Whenever `make`
writes the abstracts, `aster_tiles.views.lef` compares SIZE and ORIGIN with the GDS bounding box to
the 5 nm step, and the `rebuilt` check then holds each committed LEF to the one just written. The
open sign-off item is the `own:lef_size` row of `signoff/pending`.

A symbol netlists as `xNAME nets... CELL`, with the nets in the subcircuit's port order, and shows
the parameters of its cell. To use the symbols, add `sym/` to `XSCHEM_LIBRARY_PATH` and include
`netlist/CELL.spice` beside the netlist that xschem writes. `make symbols` netlists every symbol
with xschem and compares it with its subcircuit.

The Verilog-A models are behavioural stand-ins for fast system simulation. Load one in ngspice with
`pre_osdi build/osdi/KIND.osdi` in a `.control` block before the circuit, or with `osdi` in a
`.spiceinit`, and instantiate it as `NNAME nodes model` with `.model model MODULE`. The files
`va/CELL.spice` wrap the models of each datasheet instance behind its ports.

| model | module | pins | what it holds |
|---|---|---|---|
| `mirror.va` | `mirror` | `ref out s b` | square-law diode on `ref`, copy of `ratio` times its current on `out` with an Early voltage |
| `diffpair.va` | `diffpair` | `ga gb da db s b` | tail current set by the mean gate drive, split by tanh of the differential input less `vos` |
| `caparray.va` | `caparray` | `top bot b` | one group of `count` units with its bottom-plate and top-plate parasitics; a cell with k groups takes k instances |
| `resistor.va` | `segmented_resistor` | `p n b` | one resistor from the kit's sheet and end resistance, with the model card's `tc1` and `tc2` about 25 C |
| `pnp3x3.va` | `pnp3x3` | `e1 e8 base c` | exponential junctions of area 1 and 8 with ideality, current gain and the card's Is temperature law |
| `guardring.va` | `guardring` | `ring sub` | the tie resistance from the ring's port to the enclosed substrate or well |

Defaults are those of the datasheet instances. The parameters that the kit's cards give are taken
from them, and the rest (mirror and pair thresholds, Early voltage, parasitics, tie resistance) were
fitted to the extracted netlist at the comparison point, which a comment beside each names.
`tests/test_veriloga.py` compares each model with the extracted netlist at that point at tt and
27 C, and fails when either drifts. The models hold only near their datasheet points. The pair has
no body effect and no Early effect, the ring's tie resistance contains only the wiring and contacts
that Magic extracts (no substrate spreading resistance), and the caparray parasitics were fitted on
the `cip` group. The resistor model follows the model card's temperature coefficients, which ngspice
leaves out of the kit's netlist (design review P5), so the two agree at 27 C only.

The datasheet pages give the parameters, ports, views, every figure of the cell's rows at each
corner and the layout figures. `make test` regenerates them in memory after `signoff run` and fails
on any figure that differs by more than 1 % from the committed page. Run `make datasheets` after a
sign-off run that moves a figure, and commit the pages.

## Layout checks

Two checks of the project read every built GDS with KLayout's Python module and prove what DRC, LVS
and extraction cannot show. Each prints one result for each cell, ends with a count, and exits
non-zero on any failure, on a missing or unreadable GDS and on a shape or unit that it cannot
classify.

| check | what it proves | limit |
|---|---|---|
| `rings` | the tap of the guard ring is one closed rectangular loop around every other shape, it carries licon under li and mcon under met1 all round, it is one net with the body port label and no other, and its implant and well suit its kind | at most 1.0 um between neighbouring contacts, edge to edge along the ring |
| `centroid` | each unit read back by its nets equals the pattern that the parameters asked for, each matched group's centroid lies on the array centre, and a full ring of dummies surrounds the array where the cell has one (both row ends for a one-row mirror or resistor) | less than one placement step along either axis |

You can run either check alone on any cell table:

```sh
.venv/bin/python -m aster_tiles.checks.rings --gds build/gds tests/cases/grid.toml cells.toml
.venv/bin/python -m aster_tiles.checks.centroid --gds build/gds cells.toml --only caparray_ds
```

The `centroid` check prints the order it read, top row first, with `.` for a dummy. Both checks
also run inside `signoff run` on the planted faults, which they must catch: `ring_gap` (a 1 um break
in every guard ring), `centroid_swap` (one A and one B unit of each pair trade places) and
`caparray_swap` (the first units of the first two capacitor groups trade places), `resistor_swap`
(the first segments of resistors A and B trade places) and `pnp_centre_swap` (the centre unit
trades places with a corner unit).

The `centroid` check reads a resistor segment by walking its chain. It starts at the port `pK`,
follows the segments through their unlabelled links, and must end at `nK`. A pnp unit is read by its
emitter and base nets.

## Assembling a block

A block is a Magic top cell that places the library's own cells, each in its guard ring, and wires
them together. You describe it with a `BlockSpec` (`aster_tiles/block.py`): its members (a key,
the cell, and the block net on each of the cell's ports), its floorplan (rows of keys, bottom to
top, each left to right), its ports, the nets that run the length of the block on met4, and the
inner nets to label. `build_block` reads each cell's pins and obstructions from its LEF abstract
and writes the block's GDS with Magic.

| step | rule |
|---|---|
| placement | cells of a row stand 1.4 um apart, which clears the 1.27 um of nwell.2a between n-wells at different potentials, with 0.7 um at each block edge so that blocks abut at the same spacing; the lower row is aligned to the channel at its top, the upper row at its bottom |
| channel | one channel between the two rows, as tall as its met2 trunks (0.8 um pitch, packed by the left-edge rule) or its met4 tracks (1.4 um pitch), whichever needs more |
| shared nets | full-width met4 tracks in the channel, reaching both block edges, in the order the spec gives (a net may have several tracks) |
| other nets | one met2 trunk from the first pin to the last |
| pins | met3 drops from the end of every cell spine into the channel, with via2 onto the trunk or via3 onto each track of the net; a cell of the upper row is moved right until none of its drops comes within 0.7 um of a drop of the lower row |
| clearance | block wiring never enters a cell's obstruction and keeps 0.3 um from its pins on other nets |

The slice is built this way, and you can draw it from any `Slice` object:

```python
from pathlib import Path
from aster_tiles.cells import slice_layout

assembly = slice_layout.build(at.Slice(), Path("build"), jobs=2)   # build/gds/slice.gds
print(f"slice: {assembly.area_um2():.0f} um2")
```

A floorplan whose rows overlap, a row that places an unknown cell, a pin that no cell declares, a
net that reaches only one pin and is no port, and a missing or garbled LEF are refused with a
`BlockError` that names them. The router joins at most two rows, through one channel, and a
floorplan of more rows is refused. The shared tracks run in the channel between the rows rather
than over the cells.

## Datasheet rows

`signoff run signoff/primitives.toml` holds each datasheet instance of `cells.toml` to its rows at
the 13 corners, on the extracted netlist. The rows of the resistor and the pnp array read as
follows in the run that signed them off (`SIGNOFF PASS`, worst of the 13 corners, or of 40
mismatch samples at tt, 1.8 V, 27 C).

| row | what it measures | worst | limit |
|---|---|---|---|
| `resistor_ra_kohm`, `resistor_rb_kohm` | each resistor end to end, 0.1 V across it | 40.23 kohm to 40.48 kohm | 30 kohm to 50 kohm |
| `resistor_ratio_err` | RA / RB - 1 | 0.0013 % | -0.5 % to 0.5 % |
| `resistor_ratio_3sigma` | RA / RB - 1, mean plus and minus 3 sigma | -5.2 % to 6.2 % | -10 % to 10 % |
| `pnp3x3_vbe` | Vbe of the centre unit at 1 uA | 484 mV to 805 mV | 450 mV to 850 mV |
| `pnp3x3_dvbe_err` | Vbe(e1) - Vbe(e8) at 1 uA each, against kT/q ln 8 | +1.21 % to +1.37 % | -2 % to 2 % |
| `pnp3x3_density_dvbe` | Vbe(e1) - Vbe(e8) at 1 uA and 8 uA | -0.014 mV | -0.5 mV to 0.5 mV |
| `pnp3x3_density_dvbe_3sigma` | the same, mean plus and minus 3 sigma | -0.25 mV to 0.21 mV | -0.5 mV to 0.5 mV |

ngspice leaves the temperature coefficient of the `res_xhigh_po` body out, so the simulated
resistance barely moves with temperature. The design review (P5) gives the values that the kit's
model card asks for. `scripts/res_corners` and `scripts/cap_corners` run the resistor and capacitor
instances at the kit's resistor and MiM corners, which the locked corners never set.

## Amplifier slice

The slice is one two-stage fully differential amplifier. The C2V stage switches several of them in
parallel, so that its supply current follows the full-scale range. Stage 1 is an lvt pfet pair
(M1, a cross-quad `diffpair` whose n-well is its source) folded into nfet loads. Each side has a
pfet cascode source (M3 under M4) on its stage-1 output, an nfet cascode M5 down to its fold node,
a diode device M6 whose gate is its own stage-1 output and a cross-coupled device M7 whose gate is
the other one. M7 has fewer fingers than M6, so the stage-1 differential conductance stays positive
and stage 1 cannot latch. Stage 2 is an nfet M8 of the same unit as M6 and M7, with its cascode
M8C, and a pfet load M9 on `vcmc`. Each side's zero resistor Rc joins its stage-1 output to the
shared Cc node through one lvt switch. The Miller capacitors belong to the amplifier, not to the
slice.

The reference current enters through a pfet diode on `ibias`, from whose gate the tail, the M3
sources and four bias branches of about 0.25 uA each are mirrored. The cascode gates of M4, M5 and
M8C come from copies of those devices stacked on long devices with the same gate, which hold the
Vds of the devices below at their vdsat plus a margin. When `en` is low, regular-Vt devices pull
every bias gate and every inner node of the slice to a rail and a header opens each M9, so a
disabled slice leaves nothing floating, and it draws only leakage once its `ibias` sink is off.
No enable switch stands in series with a signal node.

| port | use |
|---|---|
| `inp`, `inn` | inputs, the pair's gates |
| `outp`, `outn` | outputs; `outp` rises with `inp` |
| `ccp`, `ccn` | shared Cc nodes of the `outp` and `outn` sides |
| `vcmc` | gate of the M9 loads, driven by the output CMFB |
| `ibias` | reference current, 1 uA drawn out of the pin to a sink, which must be switched off with the slice |
| `en`, `enb` | enable and its complement |
| `vdda`, `vss` | supply and ground |

You make a slice from its parameter object. `at.Slice()` holds the sizing that the sizing study
chose (`doc/sizing.rst`): the device sizes of the architecture's probe s4 with the Miller
capacitance split into Cc2 = 2.4 pF in p2 and Cc2 + dCc = 4.0 pF in p1. Every device group is a
`Fet` of the kit device, finger W and L, and finger count, and `cc2` and `dcc` give the Miller
capacitance in pF that the amplifier is to carry. The
object refuses what the generator can't draw and what the topology forbids, such as a pair other
than `pfet_01v8_lvt`, less than 30 um2 of pair gate a side, or an M7 as wide as M6:

```python
from aster_tiles.cells import slice as slice_cell

amp = at.Slice(m7_fingers=4)
text = slice_cell.spice("my_slice", amp)   # my_slice with its pair, load, Rc and Rc switch cells
at.Slice(m7_fingers=6)
# ParamError: m7_fingers: 6 fingers where M6 has 6; M7 must have fewer, or the stage-1 conductance can turn negative
```

`netlist/slice.spice` is the default object's netlist, written by `make netlist` and held by the
`rebuilt` check. Include it beside the kit's models and instantiate it as
`xamp inp inn outp outn ccp ccn vcmc ibias en enb vdda vss slice`. Every device is one `nf=1`
instance a finger.

`signoff run signoff/slice.toml` holds the extracted layout to the locked rows at the 13 corners,
and `signoff sim signoff/slice.toml ac --corner tt_1v80_27c` runs one bench while you design (add
`--schematic` to run the committed netlist instead). The benches hold the inputs at `vcm` =
0.75 V, put Cc2 = 2.4 pF from each Cc node to its output and 1.1 pF on each output, and keep the
output common mode at `vcm` with an ideal loop on `vcmc`, which stands in for the
switched-capacitor CMFB of the C2V stage. The unity-feedback benches of p1 carry Cc2 + dCc =
4.0 pF instead of Cc2. The p1 loop bench (`benches/slice_p1loop.sp`) puts no load on the outputs
and 2.45 pF (Cs0, Cp and Ccmfb) on each summing node, which the feedback joins to an output.
`p1_pm_deg` is the margin under that load, and a lighter load gives a lower margin. The ac bench
prints a DC gain of the wrong sign negated, because stage 1 then regenerates. `idd_ua` is the
`vdda` current, which holds the reference current, since the reference is drawn from `vdda`
through the slice's own diode.

A disabled slice ties its `ibias` to `vdda`, and `idd_off_ua` is measured with no reference
current. A sink left on draws its 1 uA from `vdda` through that tie, and with three such slices
the C2V stage misses its `mid_scale_pct` row, which holds the current of four slices within 5 % of
four times that of one.

### Slice layout

`make gds` draws the slice from the default `Slice` object with the block assembler
(`aster_tiles/cells/slice_layout.py`), writes `build/gds/slice.gds` and draws it into
`build/slice.png`. The picture is not committed. Every cell stands in its own guard ring, and
every transistor is one `nf=1` unit of the kit's generator.

| key | contents | unit | ring |
|---|---|---|---|
| `pair` | M1, cross-quad `diffpair` of 8 fingers a unit inside a ring of dummy units | `pfet_01v8_lvt` 7/1.5 | n+ on `tail` |
| `src` | reference diode (4 fingers), tail (36) and M3 of each side (8), common centroid in 4 x 14 inside a ring of dummy units | `pfet_01v8` 4/2 | n+ on `vdda` |
| `m4`, `m9`, `mh9` | M4, M9 and the M9 headers of both sides, each an ABBA row between end dummies | `pfet_01v8_lvt` 4/1, `pfet_01v8` 6/6, `pfet_01v8` 4/0.5 | n+ on `vdda` |
| `swp`, `swn` | p and n halves of both Rc switches, ABAB BABA rows | lvt 2/0.35 | n+ on `vdda`, p+ on `vss` |
| `load` | M6 and M7 of both sides, two rows inside a ring of dummy units, the upper row the lower one turned by 180 degrees with the sides swapped | `nfet_01v8` 2/1 | p+ on `vss` |
| `st2` | M8 and M8C of both sides, placed as `load` | `nfet_01v8` 2/1 | p+ on `vss` |
| `m5` | M5 of both sides, ABBA | `nfet_01v8` 4/0.5 | p+ on `vss` |
| `rc` | Rc of both sides, 8 segments each, ABBA | `res_xhigh_po` 0.69 x 1.89 | p+ on `vss` |
| `tien`, `tiep` | enable ties to `vss` (with the copy of M5 in its bias) and to `vdda` | `nfet_01v8` and `pfet_01v8` 1/0.5 | p+ on `vss`, n+ on `vdda` |
| `bsrc`, `bpl`, `bpc`, `bnl`, `bn2` | the devices of the four bias branches, grouped by unit | | by kind |

The floorplan is a field of `Slice`: the n cells and the small p cells in the lower row, the pair,
the sources, M4, M9, the headers and the p switches in the upper row. Each array cell places the
spine of one net of every side pair (`s1l` and `s1r`, `fl` and `fr`, the outputs, the Cc nodes
and the rest) on its left, at the mirror image of the other through the array centre. The nets
that slices share cross the slice on 15 met4 tracks, from the bottom: `vss`, `outp`, `vdda`, `ccp`,
`vss`, `inp`, `vdda`, `vcmc`, then the same back to `vss` with the other side's nets, so a row of
slices abuts with no routing of its own. `en`, `enb` and `ibias` are each slice's own, because a
disabled slice ties its `ibias` to `vdda`, and they run on met2 trunks with their labels.

`make check` runs the `rings` check at block level on the slice, which follows metal alone from
each ring to its block net, and the `centroid` check on the pair, `load` and `st2` inside it:

```sh
.venv/bin/python -m aster_tiles.checks.block_rings --gds build/gds/slice.gds --block slice
.venv/bin/python -m aster_tiles.checks.centroid --block build/gds/slice.gds slice
```

### Slice rows

`signoff run signoff/slice.toml` holds the netlist that Magic extracts from the slice layout, with
its wiring capacitance, to every row. The table gives the worst of the row's corners (all 13 unless
named), or of 40 mismatch samples at each named corner, on the schematic and after extraction.

| row or figure | schematic | extracted | limit |
|---|---|---|---|
| `gain_db` | 77.33 dB at ff, 1.62 V, 125 C | 77.33 dB at ff, 1.62 V, 125 C | at least 70 dB |
| `idd_ua` | 20.93 uA at ff, 1.98 V, 125 C | 20.93 uA at ff, 1.98 V, 125 C | at most 25 uA |
| `offset_3sigma_mv`, 40 samples at tt, 1.8 V, 27 C | 8.17 mV | 8.08 mV | at most 10 mV |
| `tail_op_ua`, ss_1v62_m40c and ff_1v98_125c | 8.74 uA to 9.04 uA | 8.74 uA to 9.04 uA | 7.14 uA to 10.70 uA |
| `tail_sat_mv`, least vds - vdsat on the signal path, same corners | 78.4 mV | 78.4 mV | at least 0 |
| `rc_switch_kohm`, over 0.3 V to 1.5 V | 2.46 kohm at ss, 1.62 V, -40 C | 2.46 kohm | at most 4.7 kohm |
| `stage1_gds_sign`, 40 samples at ss_1v62_m40c and ff_1v98_125c | 6.81 uS | 7.17 uS | above 0 |
| `overload_recovery_ns`, same samples, with Cc2 + dCc | 3411 ns | 3630 ns | back within the 5 us window |
| `p1_pm_deg`, the lesser of one and four slices, with Cc2 + dCc, 2.45 pF on each summing node and no output load | 59.6 deg at ss, 1.98 V, -40 C | 37.4 deg at ss, 1.98 V, -40 C, missed | at least 55 deg |
| `swing_gain_db`, at 1 V differential output | 62.14 dB at ss, 1.62 V, 125 C | 62.14 dB at ss, 1.62 V, 125 C | at least 60 dB |
| `slew_v_per_us`, four slices, each output, with Cc2 | 2.445 V/us at ss, 1.98 V, -40 C | 2.095 V/us at tt, 1.8 V, 27 C | at least 2 V/us |
| `gbw_mhz`, gain times frequency at 10 kHz, with Cc2 | 3.16 MHz to 4.17 MHz (3.63 MHz at tt) | 3.14 MHz to 4.15 MHz (3.61 MHz at tt) | 3.7 MHz in the reference thesis (stretch) |
| `cin_ff`, differential input capacitance a side | 359 fF to 445 fF | 486 fF to 572 fF | |
| `cin_off_ff`, the same with the slice disabled | 510 fF to 985 fF | 632 fF to 1107 fF | |
| `c1_ff`, stage-1 output capacitance a side | 194 fF to 222 fF | 436 fF to 465 fF | |
| `idd_off_ua`, disabled slice with its `ibias` sink off | 0.14 uA at ff, 1.98 V, 125 C | 0.14 uA | |
| area | | 31357 um2, 295.96 um x 105.95 um | |

The miss comes from wiring capacitance that the schematic sizing never saw. At tt, 1.8 V and 27 C the extracted C1 reads 446 fF
against 204 fF on the schematic. With every extracted capacitor removed it reads 214 fF, so the
drain junctions add 10 fF and the wiring about 232 fF. About 137 fF of that lies on `s1l` and
`s1r` themselves, and the rest reaches them through Rc from the Cc nodes, whose met4 tracks run
the width of the slice. The higher C1 lowers the second pole of the four-slice p1 loop, and the
margin falls from 59.6 deg to 37.4 deg. A layout with a quarter of the wiring capacitance would
still give only 50.5 deg at ss, 1.98 V and -40 C, and a shorter Rc (about 30 kohm) gives 48.3 deg,
so the row needs a new sizing with the parasitics of the layout (`study:sizing` in
`signoff/pending`). The slew row holds, but with 5 % of margin instead of 22 %.

The falling output of four slices slews at I4 / Cc2, and with the s4 devices on the single 3.2 pF
of the probe it missed 2 V/us at the two cold ss corners. The split into Cc2 and dCc mends that
and raises the p2 crossover, while the p1 loop keeps its 4.0 pF. The measured GBW sits about 28 %
under gm1 / (2 pi Cc2), because stage 1 gives only about 16 dB, and its conductance takes a share
of the pair's current that the Miller capacitor would otherwise carry.

The unity-feedback overload bench runs with Cc2 + dCc, because unity feedback is the autozero loop
of p1. With Cc2 alone, sample 25 at ss, 1.62 V and -40 C stays at +1.63 V differential after the
first overdrive and never returns. That second state is kept as a listed case in
`tests/test_sizing.py`, and the equalize and tie switches of the C2V stage must break it.

### Sizing

`make size` sizes the slice with an Optuna study over the 13 corners, and `doc/sizing.rst` gives the
study, its targets and its result. Of 200 trials the cheapest that met every target is the probe's
device sizing s4 with Cc2 = 2.4 pF and dCc = 1.6 pF, at 20.93 uA worst-corner current. No trial
with less current met the GBW, p2 crossover, slew, p1 margin and offset targets together.

`scripts/slice_crossings.py` runs the slice benches once outside CI at the crossings that the
locked corners never set. It crosses ss_1v62_m40c and ff_1v62_125c with the kit's high and low
resistor and capacitor corners, and it runs Rc drawn with the drift of the resistor card's
temperature coefficients, which ngspice leaves out, at every corner of that temperature. It writes
`doc/slice_crossings.md`, and a figure missed there stands in `signoff/pending`.

The disabled pair shows more gate capacitance than the enabled one, because a disabled slice ties
its tail and n-well to `vss`, where the gate sits 0.75 V above an accumulated channel. The C2V
stage counts it in beta.

## Tools

The project needs Magic, Netgen, KLayout, ngspice, xschem and OpenVAF on `PATH`, the sky130A kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. `signoff run signoff/primitives.toml` judges DRC (the
kit's KLayout deck and Magic's full rules), LVS with device sizes, extraction, the LEF abstracts,
the committed views and the datasheet rows. `signoff run signoff/slice.toml` judges the slice's
rows, its committed netlist and its planted fault `m7_widened`. The last line of each run is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed stands in `signoff/pending`, the list of open items, which also holds every row, cell,
view, fault and study of the specification that is not built yet.

## Repository

| path | contents |
|---|---|
| `aster_tiles/` | parameter objects, Magic writer, placer, router, block assembler (`block.py`), one module per cell, the view writers (`views/`), the layout checks (`checks/`) and the slice sizing study (`sizing/`) |
| `netlist/`, `lef/`, `sym/` | generated netlists, LEF abstracts and xschem symbols, committed with their generators |
| `va/` | Verilog-A models and the subcircuits that wrap them behind the datasheet instances' ports |
| `benches/` | ngspice testbenches of the datasheet rows, of the slice rows and of the sizing study (`size_*.sp`) |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | the design review table, the sizing study (`sizing.rst`), the slice's Monte Carlo and crossing reports, the rules for blocks still to be built and the generated datasheet pages (`datasheets/`) |
| `tests/` | pytest, with `cases/` (own inputs) and `fixtures/` (files made by other tools) |
