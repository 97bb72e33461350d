# sentick

sentick sizes a small on-chip clock for sensor interfaces: the power-optimized
source-coupled CMOS multivibrator of the reference paper on micropower
multivibrator frequency references (floating timing capacitor, switch pair
M3/M4, drain-clamped active loads, PTAT bias) and the comparator that squares
its output. The target is IHP SG13G2 with the 1.2 V sg13_lv devices, and the
first design is fref2m, a 2.0 MHz reference.

The tool turns a specification (frequency, supply, tail current) into a sized
design record, writes the cell netlists through Hdl21 generators and the
layouts through KLayout, and runs ngspice benches on them. The core (cell mvb)
runs as a source-coupled pair of followers whose loads are biased from a
replica in the bias cell (ptat, a cascoded beta multiplier). The frequency is
trimmed by a 2-bit capacitor code (ctrim0, ctrim1) in mvb and a 6-bit resistor
code (trim0 to trim5) in ptat, and the tool picks the codes, checks their reach
against the untrimmed spread at tt, sf_hot and fs_cold (the design notes of the
core, section Trim, say what that leaves out) and checks the block at the
trimmed codes of every corner. A two-stage comparator with three inverters
(cell cmp) squares the two drains of the core into clk, and the top level
fref2m joins ptat, mvb and cmp.
The design notes (doc/core.rst for mvb and ptat, doc/block.rst for cmp, fref2m
and the block's benches) and the design review table are in doc/. Sign-off is
the installed `signoff` command.

## Set-up and use

Two commands do all the set-up on a fresh machine:

```
make demo    # virtual environment, sizing, netlists, layout, the whole block at tt beside the limits
make test    # the project's tests
```

The sizing runs a search of 144 candidates, each simulated at nine points of
temperature and supply, then the best at every locked corner, the trim stage
(switch sizes, spread and reach, the codes at every corner) and the comparator
and buffer. On eight cores it takes about 20 minutes the first time. Its runs are kept in the work
folder (`build/demo/work` for `make demo`), and a second run reads them back.

Other targets:

| target | what it does |
|---|---|
| `make venv` | creates `.venv` with the pinned Python packages |
| `make size` | sizes the block of `specs/fref2m.toml` into `designs/fref2m.json` |
| `make gmid` | writes the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos into `sentick/gmid/` |
| `make views` | writes every netlist, bench and layout of the design record into `build/` |
| `make update-views` | copies the built netlists and benches over the committed ones |
| `make signoff` | `make views`, then `signoff run signoff/fref2m.toml` |

The command `sentick` (or `python -m sentick`) has these subcommands.

| subcommand | what it does |
|---|---|
| `size SPEC` | sizes core, bias and trim matrices, prints every budget line with its margin, writes the design record |
| `netlist DESIGN` | writes cells/mvb.spice, ptat.spice, cmp.spice and fref2m.spice (`--writer plain` without Hdl21) |
| `bench DESIGN` | writes benches/core.sp, held.sp, trim.sp, bias.sp, clock.sp, startup.sp, supply.sp and release.sp |
| `layout DESIGN` | draws build/gds/mvb.gds, ptat.gds, cmp.gds and fref2m.gds |
| `sim DESIGN --corner C` | the held-code points and the device margins on the schematics at one locked corner |
| `trim DESIGN` | the spread and reach of the codes, and the codes that the search picks at every locked corner with the block's figures there |
| `faults DESIGN` | the half-width tail fault at a held code at every locked corner, with the loop gain |
| `block DESIGN --corner C` | the whole block's clock, startup and supply rows on the schematics at one locked corner, each at its worst point beside its limit, and the area of the layout plan |

Three modules run on their own:

| command | what it does |
|---|---|
| `python -m sentick.release benches/release.sp` | the release bench as signoff runs it: finds the start-up devices of ptat by their nets in `$SIGNOFF_NETLIST`, runs an operating point after start at both ends of the R code with `$SIGNOFF_HEADER`, and prints the largest start-up current as a share of M10 |
| `python -m sentick.ramp DESIGN` | ptat alone on 1 ms and 10 ms supply ramps at ss_cold and ff_hot at both end codes, outside CI, with the start timed from vdd settled |
| `python -m sentick.layout.wiring FLAT` | the capacitance on d1 and d2 in signoff's flat extraction of fref2m (`build/signoff/fref2m/cells/fref2m/flat.spice`), found by the comparator's pair and its diode load, with their difference and the part between them, then the capacitance on o2 (MP3's drain) and clk (MB3P's drain) and between them; fails past 1 fF between the drains or 0.5 fF from clk to o2 |

## Tools

| tool | used for |
|---|---|
| Python 3.11 | the package and its tests |
| ngspice 45 | sizing runs, benches |
| KLayout 0.30 | layout generators, with the kit's PCells |
| Magic, Netgen | extraction and LVS inside `signoff` |
| `signoff` | the project's sign-off, `signoff run signoff/fref2m.toml` |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |

Only the last line of `signoff run` counts: SIGNOFF PASS is signed off, and
nothing else is. SIGNOFF OPEN means that every failing item stands on the
pending list `signoff/pending`, which `.ci/run` prints.

## Python packages

| package | version | use |
|---|---|---|
| hdl21 | 7.0.0 | netlist generators |
| ihp-hdl21 | 7.0.0 | SG13G2 devices for Hdl21 |
| numpy | 2.4.6 | numerics |
| pytest | 9.2.0 | tests |

All four are served by PyPI. The plain ngspice writer
(`sentick/netlist/plain.py`) writes the same netlist without Hdl21 and is held
equal to the Hdl21 output device by device, so it can stand in where Hdl21
cannot be installed (`sentick netlist --writer plain`).

## Layout of the repository

| folder | contents |
|---|---|
| `sentick/` | the package: equations, kit facts, gm/ID tables, sizing, netlists, layout, benches |
| `specs/` | block specifications |
| `designs/` | sized design records (generated by `sentick size`) |
| `cells/` | cell netlists (generated, held equal to a fresh build by signoff) |
| `benches/` | ngspice decks that signoff runs (generated likewise) |
| `signoff/` | sign-off configuration, the locked specification table, the pending list |
| `tests/` | tests, with our own cases in `tests/cases/` and taken files in `tests/fixtures/` |
| `doc/` | design notes, the design review table, and recorded runs in `doc/runs/` |
