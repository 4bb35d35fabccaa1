# rocksalt-cells

```
make        # units, arrays, netlists and metadata under build/
make test   # make, then pytest, then our own checks, then signoff run on every configuration
```

rocksalt-cells draws matched analog arrays on IHP SG13G2. A unit device and a placement
pattern such as `DABBAD/DBAABD` go in, and a tiled layout with its SPICE subcircuit comes
out. The netlist is written from the pattern by the library's own netlister, so LVS
compares two independent products of one pattern.

## Tools

The project needs these on PATH, with the kit in `$PDK_ROOT/ihp-sg13g2`:

| Tool | Use |
|---|---|
| signoff | sign-off: DRC, LVS, extraction and the specification rows |
| klayout | the SG13_dev PCells for the unit devices |
| ngspice | the benches, run by signoff |
| magic, netgen | extraction and LVS, run by signoff |
| xschem | netlists the test schematic of the amplifier's symbol |
| openvaf | compiles the amplifier's Verilog-A model for ngspice |

`make` sets up a virtual environment in build/venv with the package and its test extra
(klayout, numpy, matplotlib, pytest).

## Sign-off

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

| Configuration | Cells | State |
|---|---|---|
| signoff/arrays.toml | the primitives, tail_n and every case under tests/cases | signed off |
| signoff/ota.toml | ota | open for the listed miss of the half_length_output fault |
| signoff/pierce.toml | pierce, on the schematic | open: the rows are held on the schematic until the layout exists, and what is unmet is listed in signoff/pending |

`make test` fails on any last line other than `SIGNOFF PASS`, with one exception. A
configuration listed in the Makefile's OPEN_CONFIGS (signoff/ota.toml and signoff/pierce.toml) may also
end in `SIGNOFF OPEN`, which exits 0. `make test` then prints `not signed off:` with the
configuration and its rows of signoff/pending, and passes. FAIL, ERROR, PARTIAL, an empty
log or any other last line fails for every configuration. signoff/pending lists every item
of the plan that is not met.

## Cells

| Cell | Ports | Pattern | Unit |
|---|---|---|---|
| mirror_n | IN, OUT, VSS | DABBAD/DBAABD | sg13_hv_nmos, W = 4 um, L = 10 um |
| mirror_p | IN, OUT, VDD | DABBAD/DBAABD | sg13_hv_pmos, W = 5 um, L = 10 um |
| pair_n | D1, D2, G1, G2, S, VSS | DABBAD/DBAABD | sg13_hv_nmos, W = 5 um, L = 2 um |
| mirror_1to4_n | IN, OUT, VSS | DBBABBD/DBBABBD, A the diode, N = 4 | sg13_hv_nmos, W = 2 um, L = 10 um |
| tail_n (block) | IBIAS, OUT, VSS | tail_n_bottom DABD/DBAD with series = 2, tail_n_top DABBAD | bottom sg13_hv_nmos, W = 1 um, L = 10 um; top sg13_hv_nmos, W = 10 um, L = 1 um |
| load_caps | C1, C2, VSS | ABBAABBA/BAABBAAB/ABBAABBA/BAABBAAB, A on C1 and B on C2, 12 pF each | cap_cmim, W = L = 22.31 um, bottom plates on VSS |
| res_pair | A1, A2, B1, B2, VSS | ABBA with series = 8, A from A1 to A2 and B from B1 to B2, about 100 kOhm each | rppd, W = 0.5 um, L = 48 um, in a ptap ring on VSS |

Every file in tests/cases/*.toml is a pattern case (pattern, ratio, series, device, W and
L), drawn as a cell of its own name and signed off with the primitives. By default device X
of a case has drain DX, gate GX and source S, with device = "cmim" its top plate on PX and
its bottom plate on MX, and with device = "rppd" it runs from PX to MX. The capacitor cases
are cap_abba (ABBA/BAAB), cap_ratio_1to4 (BBABB/BBABB) and cap_dummy_frame (a ring of dummy
units around DABBAD/DBAABD). The resistor cases are res_ratio_1to4 (BBABB), res_series3
(ABBA/BAAB with series = 3) and res_interdigitated (ABABBABA). A case is parsed when it is loaded, so a bad
pattern, ratio, series, device or net stops the build with one line that names the file.
The files in tests/cases/malformed must fail in this way and are not cells.

The build writes build/gds/CELL.gds, build/spice/CELL.spice, build/lef/CELL.lef and
build/meta/CELL.json, the last holding the pattern, the grid centroids and each unit's gate
centre (its MIM centre for a capacitor, its body centre for a resistor). Units are cached in build/units/ by device and parameters. After a change to the
drawing, `make views` copies the LEFs to views/lef/, which sign-off compares with fresh
builds.

## Array compiler

- A pattern is rows of labels read top row first, with D for a dummy. The ratio is stated
  beside it (`1:4`), and `series = k` draws each position as k units in series.
- Units never share diffusion. Each row has a channel of Metal2 source and drain tracks
  below it and gate tracks above it, one track per net, and Metal3 straps at both edges join
  each net's tracks. Ports are the labelled left-hand straps.
- NMOS arrays are closed by a ptap ring on VSS, PMOS arrays sit in one NWell with an ntap
  ring on VDD. An array wider or taller than 40 um gets inner tap columns or rows, so that
  no run of positions between taps spans more than 40 um. A tap goes only into a gap that
  moves every device of a common-centroid group by the same share of its units, so the
  centroids still coincide, and a pattern with no such gap is refused with an error that
  names it. Where a column crosses a row, the column's contacts stop short of the row, whose
  own contacts run through the crossing.
- A pattern with no such gap is still drawn when the array is at most 40 um the other way,
  because the ring along its long sides then keeps every unit within 20 um of a tie. The
  1:4 mirror (79 um wide, 14 um tall) is drawn this way.

### Capacitor arrays

- A cmim unit (SG13_dev PCell, W and L from 1.14 um, at most 5625 um2 and 8 pF) is placed once
  per pattern position, and every unit of a label is joined in parallel. Units narrower than
  4 um are refused by the tiler, since both plate stubs must fit on the plate.
- A channel between rows holds one Metal4 track per plate net. A TopMetal1 stub with TopVia1
  and Via4 takes each top plate up to its track, and a Metal5 stub with Via4 takes each bottom
  plate down to its track. Top-plate and bottom-plate tracks alternate, and the rail's track
  runs through every channel, so the top plates of two labels never lie side by side.
- Straps stand at both edges, on TopMetal1 for top-plate nets and on Metal5 for the rest, and
  the ports are the labelled left-hand straps on those layers. Dummies have both plates on the
  rail (VSS), which is a port only where the pattern holds a dummy.
- Metal4, Metal5 and TopMetal1 of a capacitor array are listed in its metadata as blockages
  for a block's router. There is no ring, as a cmim array holds no diffusion.

### Resistor arrays

- An rppd unit (SG13_dev PCell, W and L from 0.5 um to 1 mm, up to 100 bends) is drawn straight,
  with a head at each end, and the tiler refuses a unit with bends. Units stand side by side
  with 1 um between bodies. `series = k` joins k units of a position head to head on Metal1,
  and the positions of a label are joined in parallel, as for MOS.
- Each row has Metal2 tracks below it for the nets on the units' lower heads and above it for
  those on the upper heads, and Metal3 straps at both edges, as the MOS arrays have. A dummy unit
  with both heads on VSS stands at each end of a row that does not end in D, so that every unit
  of a label has the same neighbours. The netlister writes those dummies too.
- A ptap ring on VSS closes the array and ties the resistors' body terminal. LU.b runs on the
  array and is not applicable, since it holds no N+ Activ.

## Blocks

A block (rocksalt/blocks.py) places primitive arrays in one row or two, left to right and
3 um apart, each with its own ring. An array inside a placed block is placed on its own, under
its path (xtail/xbottom). One channel of Metal5 tracks runs above the first row and below the
second, one track per net (supplies 1 um wide, the others 0.3 um, 0.6 um apart). A Metal4 stub
with Via3 and Via4 joins each array's Metal3 strap to its track, from whichever of the strap's
two sides keeps the track shortest. The block's ports are labelled on Metal5 at the left or
right end of their tracks, in the top cell. The assembler refuses stubs of different nets closer
than the Metal4 space, and a net named sensitive that runs beside a loud one (a supply or an
input) for more than 10 um. Its subcircuit holds the primitives' own subcircuits and one instance
line for each placement, and nothing else. The metadata of a block lists each instance with its
displacement and the array's own metadata, the stubs, the runs beside loud nets and the share
of the block's area that the arrays take.

Every file in tests/cases/blocks/*.toml is a block case (ports, supplies and [[place]]
tables of instance name, cell and port-to-net map), drawn and signed off with the rest.
three_mirrors holds three mirror_n arrays whose ports carry the same names, and
mirror_chain a mirror_p in its NWell beside a mirror_n in its ring. The files in
tests/cases/blocks/malformed must fail with one line that names the file.

The cascoded tail tail_n is the first block. Each branch is a self-cascode of a bottom
device of 2u x 20u (two parallel stacks of two 1u x 10u units, tail_n_bottom) under a top
device of 20u x 1u (two 10u x 1u units, tail_n_top), and the reference is the same composite
on IBIAS. doc/sizing.md gives its output resistance from the tables against its bench.

## Wide-range amplifier

ota is Mead's wide-range amplifier with its bias mirror, placed from the primitives and the
tail block. Its layout (build/gds/ota.gds) and its subcircuit are both written from the same
placements, and signoff/ota.toml signs it off on the netlist extracted with RC parasitics.
doc/ota.md says what was placed where and why.

| Instance | Cell | Nets (cell port = net) | Devices |
|---|---|---|---|
| xpair | pair_n | D1 = D1, D2 = D2, G1 = INP, G2 = INN, S = CS | Q1, Q2 |
| xm34 | mirror_p | IN = D1, OUT = OUT | Q3 diode, Q4 output source |
| xm56 | mirror_p | IN = D2, OUT = D6 | Q5 diode, Q6 |
| xm78 | mirror_n | IN = D6, OUT = OUT | Q7 diode, Q8 output sink |
| xtail | tail_n | IBIAS = IBIAS, OUT = CS | Qb, Ib sunk from IBIAS |

The ports are INP, INN, OUT, IBIAS, VDD and VSS, and Iout = I1 - I2 flows out of OUT when INP
is above INN. The benches are benches/ota_*.sp. The dc bench's tanh fit is the post script
`python -m rocksalt.sizing.dc_fit`, and the cmr bench's common-mode range is found by
`python -m rocksalt.sizing.cmr`. Besides the specification's rows at 100 nA, signoff/ota.toml holds
rows of our own at 10 nA and over the input common-mode range. The benches that rows judge at both
biases (offset, ac, swing, supply and cmr) solve 100 nA and 10 nA in one run and print the 10 nA
figures with `_10n` in their names, and the offset bench holds the amplifier as a unity-gain
follower. doc/ota.md gives every row's worst figure after extraction beside the schematic's and
the sizing prediction, and the cost of each bench.

The corner-crossing study studies/ota_crossings.toml is run by hand and never by CI:

    signoff run studies/ota_crossings.toml --only spec -v
    build/venv/bin/python -m rocksalt.sizing.crossings

The second command prints the study's table from build/signoff/ota_crossings/spec/values.csv.

## Using the amplifier's views

Beside its GDS and subcircuit, the amplifier comes with four views for the rest of a chip
flow. Each is made from the design by a command of this repository and checked against it.

| View | File | Written by | Checked by |
|---|---|---|---|
| LEF | views/lef/ota.lef | the LEF writer, `make views` | signoff's lef and rebuilt checks in signoff/ota.toml |
| xschem symbol | views/symbols/ota.sym | `python -m rocksalt.views.symbol`, `make views` | tests/test_symbol.py |
| behavioural model | veriloga/ota_tanh.va and its card veriloga/ota_tanh_tt.lib | the card by `make model` (`python -m rocksalt.views.model`) | the model_tracking row and tests/test_model.py |
| datasheet | doc/ota_datasheet.md | `make datasheet` | names the sign-off run of its figures |

`make datasheet` records the commit, runs `signoff run signoff/ota.toml -v`, and rewrites
doc/ota_datasheet.md and its pictures from that run if it ends as `make test` requires. The
datasheet is committed, and CI does not remake it.

**Schematic.** Add views/symbols to xschem's search path (`append XSCHEM_LIBRARY_PATH
:/path/to/rocksalt-cells/views/symbols` in an xschemrc) and place ota.sym. The instance line
lists its nets in the order of `.subckt ota` (INP INN OUT IBIAS VDD VSS). The symbol is marked
`spice_primitive`, so xschem writes no subcircuit for it, and the testbench includes
build/spice/ota.spice or an extracted netlist. A symbol file must begin with xschem's version
record and cannot carry a header line, so the generator is named in a comment inside that
record.

**Behavioural model.** `make` compiles veriloga/ota_tanh.va with openvaf into
build/osdi/ota_tanh.osdi. In ngspice 45 the model is loaded by an `osdi` line in .spiceinit
(`pre_osdi` in older releases) or by the `osdi` command in a control block before the circuit
is read. A testbench includes the card and places the model in the subcircuit's port order:

```
.include veriloga/ota_tanh_tt.lib
Nota inp inn out ibias vdd 0 ota_tanh_tt
```

The model reads Ib from the current into IBIAS, so it serves from 10 nA to 100 nA, and it
takes its temperature from the simulator. Its parameters are typical-process figures of the
sizing code, and doc/ota.md says where each comes from. It carries no mismatch, noise or
frequency response, so offset, noise and stability are simulated on the transistor netlist.

**Place and route.** views/lef/ota.lef is a CLASS BLOCK macro of 237.64 um x 57.00 um. Every
port is a PIN on the Metal5 end of its channel track, 0.6 um long at the block's edge (OUT on
the right, the rest on the left). Every other shape of Metal1 to Metal5 is in OBS, drawn as it
lies, and TopMetal1 and TopMetal2 are free. The wells are tied inside the block, and VDD and
VSS are pins to connect like any other.

## Sizing

`make sizing` (python3 -m rocksalt.sizing.sweeps, then python3 -m rocksalt.sizing.report) sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at every corner and at -40,
27 and 125 C into sizing/tables (committed, first line names the command), measures kappa
a second way with the tanh-intercept bench, and writes doc/sizing.md: device sizes, the
predicted amplifier rows at their worst condition, the footprint of every array and a check
of the equations against `signoff sim` on a one-stage amplifier (sizing/check). A table is
refused when it misses a point of the sweep grid (corner, temperature, size and current),
holds one twice or holds a current that is not above zero.

## Checks

| Command | What it measures |
|---|---|
| `make check-lu` | LU.b, the largest distance from N+ Activ outside an NWell to a pSD tie contacted to VSS, and LU.a, the same from P+ Activ to an N+ tie on VDD in each NWell, each at most 20 um. The unit device in build/meta says which figure an array must give, and a cmim or rppd array, which holds no N+ Activ, gives LU.b as not applicable |
| `make check-wide` | the space beside a wide line on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, M2.e to M5.f, TM2.bR), as the least margin per layer within 2 um of the line (10 um on TopMetal2) |
| `python3 -m rocksalt.score --seed N --count M` | a score that gates nothing. M random patterns are built, every fourth one large enough for inner tap columns and rows, and counted LVS-clean and DRC-clean by `signoff run --only drc,lvs` and checker-clean by the centroid checker |

A block such as tail_n is checked array instance by array instance. The centroid checker clips
the flattened block to each instance's box, moves it back into the array's own coordinates and
checks it against the array's own metadata, while LU and the wide-line space are measured on
the whole flattened block with each tie traced up to the block's own Metal5 rail label.

## Pierce oscillator

pierce (rocksalt/pierce.py) is a Pierce core for a 32.768 kHz watch crystal with the wide-range
amplifier as its amplitude regulator, netlisted from ten arrays of its own (pierce_core,
pierce_sink, pierce_rect, pierce_caps, pierce_nbias, pierce_pbias, pierce_pfeed, pierce_nrep,
pierce_nrep_out and pierce_pseudo), load_caps and two instances of ota. The arrays are signed
off in signoff/arrays.toml. The block has no layout yet, so `python3 -m rocksalt.build` writes
its netlist only, and signoff/pierce.toml holds its rows on the schematic. The margin row is an
ngspice deck (benches/pierce_margin.sp). The amplitude, startup and startup_off benches are
commands in rocksalt/benches, which drive ngspice through its shared library (libngspice.so.0,
built with ngspice): the amplitude bench replaces the motional branch with a sinusoidal current,
solves -R(Im) = Rm by bracketing on ln Im in one uninterrupted transient, and fits the loop's poles
from steps of Im; the start-up benches settle the bias and extrapolate the envelope's measured growth
from the crystal's thermal amplitude. doc/pierce.md gives the circuit, the hand sizing of
`python3 -m rocksalt.sizing.pierce` beside the benches, every row's worst figure, the faults, the
cost and one closed-loop transient (`make closed-loop`, outside CI).

## Package

| Folder or module | Contents |
|---|---|
| rocksalt/compiler | pattern parser, unit PCells, MOS, capacitor and resistor tilers, guard rings, netlister, LEF writer, GDS and layer helpers |
| rocksalt/sizing | device sweeps and their tables, sizing equations, tanh-intercept kappa, the dc bench's tanh fit, the sizing report |
| rocksalt/checks | the centroid checker, LU and the wide-line space |
| rocksalt/benches | the Pierce oscillator's command benches: ngspice's shared library, whole-cycle figures, the bracketing solve, the amplitude and start-up benches |
| rocksalt/primitives.py | the primitive arrays |
| rocksalt/blocks.py | the block assembler, tail_n and ota |
| rocksalt/cases.py, rocksalt/build.py, rocksalt/score.py | pattern cases, the build and the score |

## Layout

- doc/design_review.rst holds the review table of the plan and what covers each finding.
- signoff/ holds the configurations, the locked limits and the pending list of unmet items.
- benches/ holds the ngspice decks that signoff runs on the extracted netlists; the Pierce oscillator's command benches are in rocksalt/benches.
- studies/ holds configurations that are run by hand and gate nothing.
