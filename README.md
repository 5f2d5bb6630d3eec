# llascasizer

llascasizer sizes, draws and signs off a 40 MHz switched-capacitor analog memory channel (SCA) on IHP SG13G2 at 1.2 V. The channel writes the input into a ring of 16 storage capacitors with bottom-plate sampling and reads a chosen sample back with the capacitor in the feedback loop of the read amplifier. Two variants are built, `cs1p0` (Cs = 1 pF) and `cs0p5` (Cs = 0.5 pF), and both must meet the same specification.

The first cell is the storage cell `sca_cell`: Cs from unit MIM capacitors, S1 and S3 transmission gates, S2 and S4 NMOS switches. Its switches are sized by `llascasizer size` from a specification file in specs/ and the gm/ID tables of the lv devices at the MOS corners. Its netlist is rendered from a Jinja2 template and its layout is drawn by klayout.db scripts from the project's own primitives (MOS finger, MIM unit, via stack, guard ring). The write amplifier `write_amp` is chosen by the same command, by a search among three candidate topologies from the budgets and targets of the specification file, and the return-bus follower `ret_buf` is sized from the currents of its section; both exist as netlists, and their layouts are not drawn yet. The rest of the channel is not built yet, and signoff/pending lists every open item.

## 1. Set-up

A fresh machine needs exactly two commands, from the project's root:

```
make
make check
```

`make` creates a Python 3.11 virtual environment in .venv, installs the package, builds the gm/ID tables into build/tables/, and builds the sizes (build/V/sizes.json), netlists and layouts of both variants into build/. `make check` runs `make`, the tests (pytest), `signoff run` of both variants, and prints signoff/pending. CI runs `.ci/run`, which calls `make check`.

## 2. Tools

The table lists the tools that the project calls. They are part of the machine image, and `.ci/run` stops when one is missing.

| tool | used for |
|---|---|
| `signoff` | sign-off of DRC, LVS, extraction and the specification rows; only a last line of SIGNOFF PASS is signed off |
| ngspice | simulation with the kit's models ($PDK_ROOT/ihp-sg13g2) |
| KLayout | the kit's PCells in the primitive comparison test, and the kit's DRC deck through `signoff` |
| Magic, Netgen | extraction and LVS through `signoff` |
| Python 3.11 | the package, with numpy, scipy, jinja2, klayout and matplotlib from PyPI, and pytest for the tests |

The kit is selected with `PDK=ihp-sg13g2`, which the Makefile sets, and found under `$PDK_ROOT`.

## 3. Commands

| command | output |
|---|---|
| `llascasizer size specs/V.toml [--build DIR] [--candidates A,B,C] [--vin-low V]` | DIR/V/sizes.json, the switch sizes of the cell, write_amp chosen by the search with the record of every candidate, ret_buf chosen by its own search on the large-signal model of the write path, their predicted figures, the switch sizes tried again with ret_buf's output impedance, and the predicted settling of one cell after a full-range step at tt, ss and ff (`make sizes` for both variants); a design that misses the VDS - VDSsat margin of design review R1 is refused; `--vin-low` sizes with the input range moved, VCMR with it (`make study`) |
| `llascasizer switchcheck [--variant V]` | the switch model against a transient of the sized cell at ss; fails on an unlisted miss (`make switchcheck`) |
| `llascasizer netlist --variant V [--sizes PATH] [--build DIR] [--spec PATH]` | DIR/V/sca_cell.spice, write_amp.spice and ret_buf.spice from DIR/V/sizes.json, and the write and loop benches at the levels of specs/V.toml in DIR/V/benches/, or sca_cell.spice alone from a hand TOML file given as PATH; DIR is build by default |
| `llascasizer writecheck [--variant V] [--design D] [--jobs N]` | bandwidth and phase margin of write_amp, output impedance and phase margins of ret_buf, predicted against AC runs at ss, the write path's supply current of the write bench at ss against the sum of the two blocks' predictions, and the predicted settling against the write bench with a 60 ns track on the chosen design and a rejected one at tt, ss and ff; fails on an unlisted miss (`make writecheck`, which sizes the rejected design, candidate A alone, into build/designs/rejected/) |
| `python -m llascasizer.samples DIR [--bench B --figure F --corner C --count N]` | worst sample, mean and sigma of a figure over the mismatch samples of a `signoff sim ... --samples N` run, such as VRET − VREFW from the vret bench; fails on a missing or garbled sample or a wrong count |
| `llascasizer loopgain --pair FILE NAME` | phase margin, crossover and low-frequency gain of an ngspice `wrdata` loop-gain file, as printed figures |
| `llascasizer layout --variant V [--sizes PATH] [--build DIR]` | DIR/V/gds/sca_cell.gds from the same sizes |
| `llascasizer tables [--corner C]` | build/tables/C.npz, the gm/ID tables of the five MOS corners and ss at -20 C |
| `llascasizer prediction` | lookups of 22 untabulated devices against fresh operating points; fails on an unlisted miss |
| `llascasizer plot --corner C OUT.png` | gm/ID curves of one corner |
| `llascasizer decks SOURCE OUT [DECK ...]` | runs ngspice decks beside the kit's .spiceinit and collects their `name = value` figures |
| `make hand` | the decks behind doc/hand_calculation.rst, on the hand sizes of specs/hand/ rendered into build/hand/ |
| `make review` | the decks behind doc/design_review.rst, on the hand sizes of specs/hand/ rendered into build/review/ |
| `make rate` | the simulation rate of 16 extracted cells (doc/simulation_rate.rst) |
| `make figures` | doc/figures/gmid_tt.png from the tt table |

## 4. Sign-off

signoff/sca_channel.toml includes the locked specification signoff/sca_channel.limits.toml, which is a copy that is never edited. Each variant is signed off on its own:

```
signoff run signoff/sca_channel.toml -D variant=cs1p0
signoff run signoff/sca_channel.toml -D variant=cs0p5
```

A verdict of SIGNOFF OPEN means that everything that failed is on signoff/pending. No release is made while that list holds a row. Each run leaves its report, decks and logs in build/signoff/sca_channel-VARIANT/.

## 5. Documents

| document | subject |
|---|---|
| doc/sca_cell.rst | the storage cell: ports, sizes, netlist, layout and sign-off |
| doc/gmid_tables.rst | the gm/ID tables: grid, quantities, lookups, accuracy and cost |
| doc/switch_sizing.rst | the switch model, the specification files and the sizes of the tool |
| doc/write_path.rst | the write amplifier's search among its candidates and the chosen design, the return-bus follower, their benches and the settling model |
| doc/hand_calculation.rst | first sizes of the storage cell, by hand |
| doc/simulation_rate.rst | cost of a transient of the cell row and the CI time budget |
| doc/design_review.rst | the design review's cases and the test or run that covers each |
