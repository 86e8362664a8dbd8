# holquad

holquad is a Python library that draws matched analog structures from one
kit-neutral description: differential pairs, cross-coupled quads, mirrors,
poly-resistor arrays, MIM arrays and guard rings. A dummy is a device of the
description like any other, so a dummy squarer is drawn as a matched twin that
carries current, inside one common-centroid array with the devices that it
matches. Placement and routing use laygo2 templates and grids, and every
device and the GDS are drawn with klayout.db. No kit cell or PCell is placed.

The first release proves the library on the multistage cubic-term generator of
an IM3-cancelling receiver, laid out on SG13G2 and SKY130. On SG13G2 the
generator is designed at the schematic level (`schematics/sg13g2/ctg.spice`),
and its benches meet every binding row of the specification on that schematic
at the three corners and over the mismatch samples, apart from the three-tone
rows, whose bench is not written. Every current of that schematic is a ratio
of device units to the reference, and every transistor keeps the plan's
headroom at rest and under peak blocking at the three corners
(`studies/headroom/run.py`). Its layout does not exist yet, so no row is
met after extraction. Its structures are drawn from descriptions
(`descriptions/*.toml`) on both kits:

| Structure | Cells | Built |
| --- | --- | --- |
| cross-coupled quad | the squarer and dummy quad (`sqr`), a Gilbert upper quad of 24 um a device (`ccq`, two rows), less than half of the generator schematic's 56 um quad, which is not drawn yet | yes |
| differential pair | the balun, interstage and Gilbert lower pairs (`dp_balun`, `dp_interstage`, `dp_lower`) | yes |
| current mirror | the n-channel bias mirror with its cascodes (`nmirror`), the p-channel mirror with its cascodes (`pmirror`) and the quad replica's p-channel mirror (`pmirror_quad`) | yes |
| poly-resistor array | the squarer, balun and interstage loads, the squarer's gate bias lines and the Gilbert source resistors (`res_sqload`, `res_balload`, `res_isload`, `res_sqbias`, `res_degen`) | yes |
| MIM array | the squarer's and the balun's coupling capacitors and the Gilbert series capacitors (`mim_sqcp`, `mim_balcp`, `mim_gilbert`), each in a ring of dummy units | yes |
| guard ring | substrate-tap, n-well and nested rings around the interstage and lower pairs (`ring_dp`, `ring_dp_well`, `ring_dp_sub`) | yes |

In the library configurations (`signoff/lib_sg13g2.toml` and
`signoff/lib_sky130.toml`) the squarer is signed off at its own size and at
four more sizes on each kit, among them the narrowest finger that the library
draws and a row whose sources sit on their own net, the cross-coupled quad at
two sizes, the pairs, mirrors and passive arrays at the generator
schematic's sizes and one more each, and the rings around two pairs, with
the extracted wiring of the two nets of every matched pair held within 2%
of each other. Every library cell signs off on the project's
merged extraction (`python -m holquad.extract`, run by `make`), which turns
Magic's instance for each finger into one instance for each schematic device
and keeps every capacitor. The centroid report
(`python -m holquad.centroid`, run by `make centroid` and CI) reads each
layout back and shows every matched and mirror group, and the matched
resistors and capacitors of every passive array, on one centroid, in one
array with dummies at its ends. The guard ring rule (`make guard-ring`)
holds each n-channel structure and each resistor array in its own
substrate-tap ring and each p-channel one in its own n-tap ring in its
n-well, with no device of another group inside.
The generator is not yet designed on SKY130. What is still open is listed in
`signoff/pending`.

One description gives both layouts because everything that belongs to a kit
(layers, design rules with their names, contact levels, implants, grids and
model names) sits in its module in `holquad/kits/`, and the sizes of each kit
sit in `sizes/KIT.toml`:

```
python -m holquad build descriptions/sqr.toml --kit sg13g2 --sizes sizes/sg13g2.toml --out build/sg13g2/sqr.gds
python -m holquad build descriptions/sqr.toml --kit sky130 --sizes sizes/sky130.toml --out build/sky130/sqr.gds
```

`make pictures` renders the layouts, which then show here, and the library
manual (`doc/library.rst`) gives each structure's description, ports and
figures, and lists what differs between the kits.

![The squarer quad on SG13G2](build/sg13g2/sqr.png)

![The same description on SKY130](build/sky130/sqr.png)

![The cross-coupled quad on SG13G2](build/sg13g2/ccq.png)

![The Gilbert lower pair on SG13G2](build/lib/sg13g2/dp_lower.png)

![The quad replica's p-channel mirror on SKY130](build/lib/sky130/pmirror_quad.png)

## Commands

```
make        # sets up .venv, draws every layout and library cell into build/, merges their extraction
make test   # runs the tests
```

`make pictures` is optional and needs the kits under `PDK_ROOT`. `make`
runs `signoff extract` for the merged netlists of the library cells, so it
needs the sign-off command too.

Both commands do the whole set-up on a fresh machine. They need Python 3.11
or newer and reach PyPI for laygo2, klayout, numpy, PyYAML and matplotlib
(laygo2 imports the last three without declaring them).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It runs the kit's DRC and LVS, extracts parasitics, runs the
benches over corners and mismatch, and holds each figure against the locked
specification. The project configures it in `signoff/NAME.toml`:

```
signoff run signoff/lib_sg13g2.toml
signoff run signoff/lib_sky130.toml
signoff run signoff/ctg_sg13g2.toml
signoff run signoff/ctg_sky130.toml
```

The last line of its output is the verdict. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, and no release is cut while that file holds a row.
`.ci/run` runs `make`, `make test` and `signoff run` on every configuration,
prints `signoff/pending`, and fails when any sign-off run fails.

## Layout

| Path | Contents |
| --- | --- |
| `holquad/` | the library: kit modules, drawn devices, laygo2 templates, patterns, structures |
| `descriptions/` | kit-neutral descriptions of the structures |
| `sizes/` | device sizes for each kit, and the cells of the library configurations |
| `schematics/` | SPICE schematics for LVS, written apart from the layouts |
| `rules/` | the project's own layout rules (guard ring rule) |
| `benches/` | ngspice benches of the generator and their post-processing scripts |
| `signoff/` | sign-off configurations, the locked specification and the pending list |
| `studies/` | decks and scripts of recorded studies that CI does not run |
| `doc/` | library manual, bench methods, design reports and the design review table |
| `tests/` | pytest cases, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
