# umtile

Tiling layout primitives for SKY130 memories, built on laygo2's grids and
klayout.db, proven on a 16x16 3-T gain-cell eDRAM with 1.8 V devices and a
negative write-word-line hold.

## Two commands on a fresh machine

```sh
make bank    # the main job: builds the bank, runs its checks and benches (long form), writes docs/datasheet.md, prints the datasheet table
make test    # the tests (short forms of every bench), as CI runs them, then the table held on what they measured: ends with "N passed, N failed"
```

Both create `build/venv` with the pinned Python packages (`make setup`) and
check the tools first (a missing tool stops them there).

`make test` keeps its own results (`build/test-results`, cleared first) and,
after the tests, holds every binding row of `spec/bank16x16.yaml` on them
through the table's own comparison (`umtile.spec.hold`): each point at each
corner and temperature it is held at must pass, or stand in
`spec/open_points.yaml`, the list of points not yet met (with the figure the
suite measured there, and why) and of points the suite does not measure. A
point past its limit that is not listed, a listed point worse than its figure
by more than 1 % of the limit, or a point not measured and not listed fails
the run (counted as one failed check in the closing line). The run prints,
before that line, the binding rows not yet met, each with its best and worst
figure.

## Where the project stands

| block | layout | DRC / LVS | benches | spec rows |
|---|---|---|---|---|
| primitives (MOS rows, taps, ring, frames, DNW, MIM, res_xhigh_po) | yes | 0 / match, alone and 4x4 | — | — |
| gc3t cell and 16x16 array | yes; a VSS met2 shield on the mirror edge between facing read bit lines (section 30) | 0 / match | retention (of a written state only: a state not readable at the start of the hold has retention 0, and the simulated span stands only as a marked lower bound, section 32), write, read, read-path Monte Carlo, area-retention trade-off (`--tradeoff`); schematic and extracted | retention and write met; area fails (docs/hand_analysis.md sections 9, 10) |
| logic-rule 6T cell and 16x16 array | yes | 0 / match | SNM, write margin, read current, Monte Carlo | area reported |
| write word-line driver (16-row column, one DNW; N5's gate level-shifted to VNEG in hold) | yes, folded: 38.0 × 56.1 µm (was 53.5 wide; shared body taps, DNW ring on the tiles) | 0 / match; DNW-removed fault caught | delay, rise/fall, hold current (0.003–0.015 nA per row at 85 °C, schematic and extracted), stress ≤ 1.902 V extracted | device_stress (sections 14, 23) |
| pump, gate-received res_xhigh_po level detector, oscillator (`umtile.periph.hold_layout`) | yes, each and as one loop block (74.3 × 278.0 µm; the detector's resistor bank is most of it), placed in the bank (section 28) | 0 / match; pump DNW-removed and detector tap-swap faults caught | loop with the drivers' real load regulates at tt/ss/ff × 27/85 °C. Both forms measure the same quantity, over a window of regulation, not of TSTOP: the short form (tests, reservoir preset at −0.30 V) and the long form (`make bank`, from 0 V) wait for the detector's first release of the pump (start-up, long form: 0.55–1.93 ms), then measure 600 µs (long form 1200 µs, whose first half is checked against the whole: ≤ 1.0 mV apart), with the refresh bursts' phase swept over the oscillator period (a strictly periodic burst near the oscillator's period had hidden the worst phase). Short form: VNEG max −0.2990…−0.3006 V (average −0.3045…−0.3058 V), ripple 12.85 / 12.49 / 12.32 mV at tt / ss / ff 27 °C, 11.52 / 9.24 / 10.26 mV at 85 °C; long form: −0.2984…−0.3001 V, ripple 9.19–13.20 mV. The largest term is the detector's window kicking VNEG by 3.4–3.8 mV through Q3's gate. A run that does not regulate (pump never or always enabled, start-up not reached, a burst phase not seen) gives no ripple figure and no passing hold level. Trip Monte Carlo σ 9 mV (4 seeds); the extracted loop never enables its pump (VNEG drifts up from the preset), not yet diagnosed | hold_level met on the schematic at all six points, both forms; pump_ripple fails at five of six (met at ss 85 °C only; section 34); extracted: hold_level fails (tt 27 and ff 85 °C in `make bank`), pump_ripple not a figure there (the loop does not regulate) |
| sense amplifier row, RBL precharge, reference divider, RWL driver | yes (read row at the column pitch, 36.3 × 82.7 µm) | 0 / match; mis-sized input device caught | column read at V_min, offset Monte Carlo; schematic and extracted | read_margin, sa_offset met on the schematic, fail extracted (−147 mV systematic offset, section 16); a mirrored slice that meets them extracted broke the bank's read and is not on main (section 21) |
| write-bit-line drivers, row decoder (write enable WE: SEL only in a write) | yes (decoder rows at the row pitch, predecode under row 0) | 0 / match | write through the driver (schematic, extracted), decode of all 16 addresses (schematic, extracted) | write_time |
| refresh timer (replica cell) | no | — | trip level, interval against retention 27–105 °C (the tests: tt/ss/ff × 27/85 °C), trip Monte Carlo; no interval figure from an array cell or dummy not written past its level (section 32) | refresh_interval met (schematic) |
| control timer (`umtile.periph.timing`: write pulse from a delay chain, SAE from a replica read bit line of the array's own cells) | yes, 65.6 × 106.1 µm, placed in the bank with its supplies; its outputs are bank ports T_*, not yet wired to the blocks they time (section 28) | 0 / match; replica fault caught | edges at tt/ss/ff × 27/85 °C; SAE tracks the real read on the schematic; extracted: write passes, read margin at SAE 40 mV against 75 (strict xfail, section 24) | — |
| bank assembly (`python -m umtile.bank`) | every block: array, WWL/RWL columns, decoder (SEL and SELB routed), write-driver row, read row (VSS met2 shields between the facing read bit lines' straps, section 30), reference divider, control timer, hold loop (VNEG routed to the WWL column, PWISO tied to VNEG, NWISO to VDD; the timer's outputs not wired, `Bank.unrouted`) | 0 / unique match with pins on the whole bank; the kit's density deck 0; bit-line short, word-line open, VNEG open and spacing faults caught | Magic extraction of the bank (flattened first: the hierarchical flow gave seven nfets negative drain areas, section 27); the benches run its netlists with the hold loop cut out (section 28) | bank_area fails: 171.2 × 278.0 µm = 47 609 µm², 6.3 × the 7500 µm² limit, the whole bank (no longer partial; the loop block is 43 % of it; sections 17, 19, 21, 23, 28) |
| pattern test (`python -m umtile.bank.pattern`) | — | — | transistor-level write / 10 ms hold at 85 °C / read on the layout bank's own netlists (LVS reference and Magic extraction), driving the bank's own decoder with its write enable (reads no longer raise the write word line, section 25); schematic short form 0 wrong at tt and ff; rows 2, 7, 9, 12 at ss (tests/fixtures/c-pattern-ref): zeros, ones, checker 0 of 64 wrong each, in both of ngspice's parse modes; a run whose reference, bit lines, outputs or storage nodes leave what the circuit can produce (VREF within 0 … 1.8 V, the rest within 0.5 V of their supplies) is refused as an INVALID SOLUTION (exit 2, never judged), a bit reads right only when D and DB both do, and every run must read a '1' and a '0' right on every column (an all-zeros run starts with a '1' written and read back; section 18); extracted (flat extraction, write tail from the extracted word line): 0 of 128 wrong at tt / ss / ff with the read bit lines shielded (was 20 / 0 / 21, the facing read bit line pulling a '0' 0.12 V under VREF); a '0' between two '1's still sits up to 24 mV under VREF, read right by the amplifier's offset (the rest of the pull is the read row's facing IP nodes, section 30); VNEG at 0 V fault caught | — (sections 18, 22, 25, 27, 30) |
| standby current (`python -m umtile.bank.standby`) | — | — | whole bank in hold at 85 °C plus the average current of a hold-loop run made with it; a point is a figure only where that loop run holds the hold level (VNEG maximum within the hold_level row, pump enable duty strictly between 0 and 1), otherwise not measured with the reason (section 22.2) | standby_current met on the schematic at tt / ss / ff (184.6 / 159.8 / 219.5 nA with the loop's short form, `python -m umtile.bank.standby --run-loop` alone: bank 4.2 / 2.3 / 11.0 nA + loop 180.5 / 157.5 / 208.5 nA, the loop holding VNEG at −0.2995 / −0.2994 / −0.3006 V; 184.7 / 159.7 / 220.1 nA in `make bank`, which pairs the bank with the long form's loop points of the same run, docs/datasheet.md); extracted not measured: the extracted loop does not hold the level (pump never enabled, VNEG drifting from the −0.30 V preset to −0.046 / −0.054 / −0.015 V over its 720 µs run) |
| datasheet (`python -m umtile.bank.datasheet`) | — | — | docs/datasheet.md from the spec table and the results | every row |

The bias-level detector is the brief's res_xhigh_po divider detector, in the
gate-received form (VNEG reaches only a pfet gate; the dividers are on for
about 0.3 µs per oscillator period; section 20). The read reference uses a
switched res_xhigh_po divider.

`make bank` clears `build/results`, then runs every step of its recipe
whatever an earlier step gave: a step whose check fails or which crashes is
recorded (`scripts/step`: exit code, time and log under `build/flow/bank`) and
the flow goes on. It then writes the sign-off rows (`python -m umtile.signoff.ledger`:
drc_errors and lvs from the bank's own Magic, KLayout and netgen runs in that
flow, post_extraction from the rows held on the extracted view), prints every row of `spec/bank16x16.yaml` (rows with
no measurement say `not measured`), writes docs/datasheet.md with the same
rows and a list of the run's steps, quoting why each failed step failed (a
check that is not a row of the table, such as the extracted control timer's
read margin at SAE, shows there), and last prints the steps again
(`python -m umtile.flow summary build/flow/bank`). The command exits non-zero
when any step failed, a measured row failing among them (`umtile.spec check`
exits 1 then); a row that a failed step did not measure reads `not measured`. `scripts/bench_bank.py`
prints the time to generate each layout and of each check.

Benches whose parameters only set sources or initial conditions can declare
`* BATCH: yes`: the harness then runs their points of one corner in one
ngspice process (the model library is read once, about 4 s a deck). The
pattern test's deck runs in ngspice's `ngbehavior=hs` mode, which parses the
2000-device bank in seconds instead of minutes (section 18). Its initial
solution comes from gmin stepping (`.option noopiter`; the standby deck's
operating point likewise): the kit's res_xhigh_po model turns negative beyond
20 V across a 0.6 µm body, so the reference divider has a second root at
−2714 V, which Newton from the storage nodes' `.ic` reached at ss in the hs
mode (issue 15). The two modes read the same bits; they give the same numbers
at tt, sf and fs and for devices inside one of the kit's model bins, not at
ss and ff for a device whose L or W is an edge two bins share (the bank's
0.25, 0.5 and 1 µm lengths: up to 3 % of its current; the bit-line margins
within 1.1 mV on the case above).

The harness runs one deck per core and each deck on one OpenMP thread
(`set num_threads=1` in the deck folder's `.spiceinit`, `OMP_WAIT_POLICY=passive`):
ngspice here starts two spinning threads per deck by default, and two decks on
two cores then ran 25 times slower (section 29: the suite on two cores went from
100 to 29 minutes). Netlists that several test workers include are written
atomically (`sim.write_atomic`).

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
| `umtile/signoff` | Magic `drc(full)`, KLayout `sky130A_mr.drc`, netgen LVS, Magic PEX (`python -m umtile.signoff.drc GDS CELL`, `.lvs`, `.pex`); the sign-off ledger (`python -m umtile.signoff.ledger`): the table's rows drc_errors and lvs from the sign-off runs of real blocks (`record=True`: the bank in `make bank`, every block's sign-off test in `make test`; planted faults are not recorded), post_extraction from the table's own extracted points (the binding rows failing on the extracted view; never a pass while one of their extracted points is not measured) |
| `umtile/spec` | `python -m umtile.spec check`: every row of `spec/bank16x16.yaml` beside its limit and the brief's wording; `hold`: the suite's hold of the table against `spec/open_points.yaml`; `open`: a run's points that do not pass, in that list's form. One comparison (`spec.judge`) serves the check, the datasheet, the hold, the tests and the block benches that need a limit (the control timer's read need is read_margin × sa_offset from the table) |
| `umtile/flow.py`, `scripts/step` | the steps of `make bank`: each step's exit code, time and log, and the summary that ends the flow |
| `benches/` | ngspice decks, one per figure; header lines `* PARAMS:` and `* MEASURES:` |
| `spec/bank16x16.yaml` | the single source of limits |
| `spec/open_points.yaml` | the table's points that `make test` does not find met, each with the suite's figure and why, and the points it does not measure |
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
python -m umtile.signoff.pex GDS CELL --flat              # the same on the cell flattened first (the bank's extraction)
```

## Running a bench by hand

```sh
build/venv/bin/python -c "from umtile import sim; print(sim.run(sim.Job('devices/nfet_idvg.sp', 'ff', 85, params={'L': 0.15})).measures)"
```

The deck that ran is kept in `build/sim/<name>/run.sp` with `ngspice.log`.
