# umtile

Tiling layout primitives for SKY130 memories, built on laygo2's grids and
klayout.db, proven on a 16x16 3-T gain-cell eDRAM with 1.8 V devices and a
negative write-word-line hold.

## Two commands on a fresh machine

```sh
make bank    # the main job: builds what the bank flow has so far, runs its checks and benches (long form), prints the datasheet table
make test    # the tests (short forms of every bench), as CI runs them: ends with "N passed, N failed"
```

Both create `build/venv` with the pinned Python packages (`make setup`) and
check the tools first. Until the bank exists, `make bank` runs the long-form
device benches, rewrites `docs/device_report.md`, and prints the
specification table with every row not yet measured marked `not measured`.

## Where the project stands

| block | layout | DRC / LVS | benches | spec rows |
|---|---|---|---|---|
| primitives (MOS rows, taps, ring, frames, DNW, MIM, res_xhigh_po) | yes | 0 / match, alone and 4x4 | — | — |
| gc3t cell and 16x16 array | yes | 0 / match | retention, write, read, read-path Monte Carlo, area-retention trade-off (`--tradeoff`); schematic and extracted | retention and write met; area fails (docs/hand_analysis.md sections 9, 10) |
| logic-rule 6T cell and 16x16 array | yes | 0 / match | SNM, write margin, read current, Monte Carlo | area reported |
| write word-line driver (16-row column, one DNW) | yes | 0 / match; DNW-removed fault caught | delay, rise/fall, hold current, stress; schematic and extracted | device_stress |
| pump, capacitive level detector, oscillator | no | — | loop regulates on the schematic at a 1 nA load; with the WWL drivers' measured hold current (13–35 nA at 85 °C) it does not (hand_analysis.md section 12) | hold_level met at 1 nA only; pump_ripple fails at 3 of 6 points; detector Monte Carlo mean 20 mV shallow |
| sense amplifier, RBL precharge, reference | SA no; RWL driver yes | RWL driver 0 / match | column read at V_min, offset Monte Carlo | read_margin, sa_offset met (schematic) |
| write-bit-line drivers, row decoder | yes | 0 / match | write through the driver (schematic, extracted), decode of all 16 addresses | write_time |
| refresh timer (replica cell) | no | — | trip level, interval against retention 27–105 °C, trip Monte Carlo | refresh_interval met (schematic) |
| bank assembly, pattern test, datasheet | no | — | — | — |

The bias-level detector of the brief names a res_xhigh_po divider; the one
built is capacitive (a divider into VNEG loads the pump with its own current,
hand_analysis.md section 12). The read reference uses a switched
res_xhigh_po divider. Both are open points of issue 5.

`make bank` prints every row of `spec/bank16x16.yaml`; rows with no
measurement say `not measured`, and the command exits non-zero while a
measured row fails.

## Tools

Expected on PATH: `ngspice` (45), `magic` (8.3), `netgen` (1.5), `klayout`
(0.30), and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).
`make tools` (run by both commands) stops with a message naming the first
missing tool. Python packages come from PyPI through `make setup`, pinned in
`requirements.lock` (laygo2 0.6.9 declares no dependencies, so numpy, PyYAML
and matplotlib are pinned here; laygo2's own exporters are not used: GDS is
written by `umtile/layout/gds.py` on klayout.db).

## Layout of the repository

| path | what |
|---|---|
| `umtile/tech` | technology numbers in one place: kit paths, model library, corners, layer map and rules read from the kit (`layers.py`) |
| `umtile/sim` | ngspice harness: corner, temperature, fixed-seed Monte Carlo, parallel runs, results in `build/results` |
| `umtile/devices.py` | device characterisation over corners and temperatures (`python -m umtile.devices --form long --report docs/device_report.md`) |
| `umtile/layout`, `umtile/prim` | GDS writer and layout primitives, each emitting its netlist from the same parameters |
| `umtile/signoff` | Magic `drc(full)`, KLayout `sky130A_mr.drc`, netgen LVS, Magic PEX (`python -m umtile.signoff.drc GDS CELL`, `.lvs`, `.pex`) |
| `umtile/spec` | `python -m umtile.spec check`: every row of `spec/bank16x16.yaml` beside its limit and the brief's wording |
| `benches/` | ngspice decks, one per figure; header lines `* PARAMS:` and `* MEASURES:` |
| `spec/bank16x16.yaml` | the single source of limits |
| `docs/hand_analysis.md` | the hand analysis the limits come from; `docs/device_report.md` the measured device numbers it uses |
| `docs/references` | the reference documents, copied unchanged |
| `build/` | everything generated (GDS, raw, extraction, results): git-ignored |

## Tiling a cell: one ring, a pitch-matched driver column

Tile a cell into an array with one ring and a pitch-matched driver column
(layout and netlist from the same placement, so LVS holds by construction):

```python
from umtile.layout.gds import Library
from umtile.prim.cell3t import Cell3T
from umtile.prim.frame import Driver, frame_column
from umtile.prim.ring import ring_around
from umtile.prim.tile import tile_info
from umtile.prim.tiling import array, compose, netlist

lib = Library("demo")
cell = Cell3T().cell(lib)                                  # any tile (see umtile/prim/tile.py)
arr = array(lib, cell, rows=4, cols=4)                     # abutted, odd rows mirrored
drv = frame_column(lib, Driver.for_tile(cell, "WWL", through=("RWL",)), rows=4)
blk = compose(lib, "blk", [(drv, -tile_info(drv).width, 0), (arr, 0, 0)])
top = ring_around(lib, blk, "p", net="VSS")                # one guard ring per array
lib.write("build/demo.gds"); open("build/demo.spice", "w").write(netlist(top))
```

Check it: `python -m umtile.signoff.drc build/demo.gds blk_ringp` and
`python -m umtile.signoff.lvs build/demo.gds blk_ringp build/demo.spice`.

## Sign-off of one layout

```sh
make drc GDS=build/prim/x.gds CELL=x                     # Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid)
make lvs GDS=build/prim/x.gds CELL=x NETLIST=x.spice     # Magic ext2spice + netgen, pass only on a unique match with pins and properties
make pex GDS=build/prim/x.gds CELL=x                     # Magic extraction with parasitic capacitance (cthresh 0)
```

## Running a bench by hand

```sh
build/venv/bin/python -c "from umtile import sim; print(sim.run(sim.Job('devices/nfet_idvg.sp', 'ff', 85, params={'L': 0.15})).measures)"
```

The deck that ran is kept in `build/sim/<name>/run.sp` with `ngspice.log`.
