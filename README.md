# rocksalt-cells

```
make        # units, arrays, netlists and metadata under build/
make test   # make, then pytest, then signoff run on every configuration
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

`make` sets up a virtual environment in build/venv with the package and its test extra
(klayout, numpy, pytest). Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` exits 0, but `make test` counts it as a failure.

## Cells

| Cell | Ports | Pattern | Unit |
|---|---|---|---|
| mirror_n | IN, OUT, VSS | DABBAD/DBAABD | sg13_hv_nmos, W = 4 um, L = 10 um |
| pair_n | D1, D2, G1, G2, S, VSS | DABBAD/DBAABD | sg13_hv_nmos, W = 5 um, L = 2 um |

The build writes build/gds/CELL.gds, build/spice/CELL.spice and build/meta/CELL.json, the
last holding the pattern, the grid centroids and each unit's gate centre. Units are cached
in build/units/ by device and parameters.

## Layout

- doc/design_review.rst holds the review table of the plan and what covers each finding.
- signoff/ holds the configurations, the locked limits and the pending list of unmet items.
- benches/ holds the ngspice decks that signoff runs on the extracted netlists.
