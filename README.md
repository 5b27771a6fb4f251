# hadal-tiles

hadal-tiles is a Python library, `hadal_tiles`, of SKY130 layout primitives and the ternary CAM (TCAM) blocks we build from them. The first block is `tcam16x16`, a 16-word by 16-bit NOR-type TCAM macro built only from 1.8 V kit transistors. The generators draw the layouts with KLayout's Python module, the leaf cells' schematics are drawn in xschem, and the benches run in ngspice.

## Getting started

The machine needs Python 3.11 or newer, the SKY130 PDK in `$PDK_ROOT/sky130A`, and xschem, ngspice, Magic, Netgen, KLayout and `signoff` on the PATH. On a fresh machine, two commands do all the set-up and testing. The first installs the package with its Python dependencies, builds every layout and netlist of the macro into `build/` and signs it off. The second runs the unit tests and both sign-off runs, and then prints the pending list.

```
python3 -m pip install -e . && make signoff
make test
```

`make test JOBS=4` gives each sign-off run four cores. CI (`.ci/run`) runs `make test` with a job count of the smaller of the core count and the available memory in GB divided by 5, since each search corner's ngspice run peaks at about 4.8 GB. It prints the wall and CPU time of each step. Signoff reports no CPU time of its own, so CI measures it.

The two commands run the search bench on different decks. `make signoff` runs `benches/search.sp`, which takes every laid-out leaf cell from its extraction and takes about 95 CPU-minutes a corner at tt and ss and 163 at ff. `make test` runs `benches/search_timing.sp`, which takes only `control`, `replica_load` and `ml_sense` from their extraction, so that CI ends within 60 minutes. On four jobs it took 45 minutes. The design note on the search path's layout gives both decks' figures and what each costs.

## Sign-off

`signoff` is the project's sign-off tool. It is not part of this repository, and the project needs it on every machine that builds or tests the macro. Only a run whose last line is SIGNOFF PASS is signed off.

| configuration | what it judges |
|---|---|
| `signoff/primitives.toml` | DRC, LVS and extraction of the primitives' test instances |
| `signoff/tcam16x16.toml` | the macro and its cells against the specification |

Today both runs end with SIGNOFF OPEN. That means that every item that fails is an open item in `signoff/pending`, which gives the reason for each, along with the cells, benches and checks that are not built yet.

## Repository

| path | contents |
|---|---|
| `hadal_tiles/` | the Python package: technology data, primitives, cell generators and the tiler that draws `tcam_slice` |
| `xschem/` | schematics and symbols of the leaf cells, and the array's schematic netlist with the script that types it out |
| `benches/` | ngspice decks, the script that writes the search bench, and our design studies |
| `budgets/` | per-net resistance and via rules |
| `signoff/` | sign-off configurations, copies of the locked limits, and the pending list |
| `tests/` | unit tests, with our own inputs in `cases/`, files from elsewhere in `fixtures/` and fault patches in `faults/` |
| `views/` | committed views for integrators: LEF, Verilog and Liberty |
| `doc/` | design notes |

Eight files are generated and committed beside their generators: `xschem/tcam16x16.spice` and `xschem/tcam_slice.spice` by `xschem/array_netlist.py`, `benches/search.sp`, `benches/search_periphery.sp` and `benches/search_timing.sp` by `benches/search_bench.py`, `benches/margin.sp` by `benches/margin_bench.py`, and `benches/powerup_key.sp` and `benches/powerup_mask.sp` by `benches/powerup_bench.py`. `make` writes them again into `build/`, and sign-off checks that the committed copies equal them.

The design notes, which explain how the cells and the macro work and why, are in `doc/`.
