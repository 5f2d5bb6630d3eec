# llascasizer

llascasizer sizes, draws and signs off a 40 MHz switched-capacitor analog memory channel (SCA) on IHP SG13G2 at 1.2 V. The channel writes the input into a ring of 16 storage capacitors with bottom-plate sampling and reads a chosen sample back with the capacitor in the feedback loop of the read amplifier. A variant is a specification file in specs/, and every variant must meet the same specification; the project holds two, `cs1p0` (Cs = 1 pF) and `cs0p5` (Cs = 0.5 pF).

The first cell is the storage cell `sca_cell`: Cs from unit MIM capacitors, S1 and S3 transmission gates, S2 and S4 NMOS switches. Its switches are sized by `llascasizer size` from a specification file in specs/ and the gm/ID tables of the lv devices at the MOS corners. Its netlist is rendered from a Jinja2 template and its layout is drawn by klayout.db scripts from the project's own primitives (MOS finger, MIM unit, via stack, guard ring). The write amplifier `write_amp` is chosen by the same command, by a search among three candidate topologies from the budgets and targets of the specification file, and the return-bus follower `ret_buf` by a search of its own on a large-signal model of the write path. The cheapest designs of both searches are then run in the write and loop benches with ngspice, and the first write path whose simulated figures meet their targets is taken. Both blocks exist as netlists, and their layouts are not drawn yet. The rest of the channel is not built yet, and signoff/pending lists every open item.

## 1. Set-up

A fresh machine needs exactly two commands, from the project's root:

```
make
make check
```

`make` creates a Python 3.11 virtual environment in .venv, installs the package, builds the gm/ID tables into build/tables/, and builds the sizes (build/V/sizes.json), netlists, benches and layouts of every variant into build/. `make check` runs `make`, the tests (pytest), the checks of the models, `signoff run` of every variant, and prints signoff/pending. The variants are the files specs/*.toml (specs/hand/ holds hand sizes and is no variant), and `VARIANTS="A B"` on the command line of `make` or `make check` names a list of them instead; the list that is built is the one that is signed off. CI runs `.ci/run`, which calls `make check`.

## 2. A new variant

A chip team adds a variant with a specification file and one build:

```
sed -e 's/"cs1p0"/"cs0p75"/' -e 's/^value_pf = 1.0/value_pf = 0.75/' specs/cs1p0.toml > specs/cs0p75.toml
make check
```

The name of the file is the variant's name, and its field `variant` must be the same, or every command stops and names both. Cs must lie within 10 % of a whole number of `cs.unit_um` units. `make check` sizes the new variant (16 min on a shared core for Cs = 0.75 pF, and 9 min more for the rejected design of the settling comparison), renders its netlists, its four benches and its layout into build/cs0p75/, runs the tests and the checks of the models on it, and signs it off with the others. It stops at the first miss that signoff/pending does not list, and names it; a miss that the project accepts stands there under the variant's name, such as `llascasizer:settle_model:cs0p75:design:error` or `sca_channel-cs0p75:spec:write_settle`. In a trial of 2026-12-21 with the two commands above, `llascasizer writecheck` named seven such rows of the models, and with them listed the new variant signed off OPEN.

## 3. Tools

The table lists the tools that the project calls. They are part of the machine image, and `.ci/run` stops when one is missing.

| tool | used for |
|---|---|
| `signoff` | sign-off of DRC, LVS, extraction and the specification rows; only a last line of SIGNOFF PASS is signed off |
| ngspice | simulation with the kit's models ($PDK_ROOT/ihp-sg13g2) |
| KLayout | the kit's PCells in the primitive comparison test, and the kit's DRC deck through `signoff` |
| Magic, Netgen | extraction and LVS through `signoff` |
| Python 3.11 | the package, with numpy, scipy, jinja2, klayout and matplotlib from PyPI, and pytest for the tests |

The kit is selected with `PDK=ihp-sg13g2`, which the Makefile sets, and found under `$PDK_ROOT`.

## 4. Commands

| command | output |
|---|---|
| `llascasizer size specs/V.toml [--build DIR] [--candidates A,B,C] [--vin-low V] [--jobs N] [--model-only] [--pending PATH]` | DIR/V/sizes.json, the switch sizes of the cell, write_amp chosen by the search with the record of every candidate, ret_buf chosen by its own search on the large-signal model of the write path, and the last stage: the cheapest pairs of both searches run in the write and loop benches of the variant at ss, then tt and ff, N runs at once, at most 8 designs, and the first whose figures meet their targets taken (`last_stage` in sizes.json, DIR/V/stage/ for the runs); their predicted figures, the switch sizes tried again with ret_buf's output impedance, and the predicted settling of one cell at tt, ss and ff (`make sizes` for every variant). The tool stops with an error that names the variant, the block and the figure when a block has no feasible design or no simulated design meets its targets, unless signoff/pending (or PATH) lists `llascasizer:size:V:FIGURE`. `--model-only` keeps the first usable designs of the model without the benches, for case designs that never reach sign-off (`make rejected`); `--vin-low` sizes with the input range moved, VCMR with it (`make study`) |
| `llascasizer switchcheck [--variant V]` | the switch model against a transient of the sized cell at ss, for every variant of specs/ unless one is named; fails on an unlisted miss (`make switchcheck`) |
| `llascasizer netlist --variant V [--sizes PATH] [--build DIR] [--spec PATH]` | DIR/V/sca_cell.spice, write_amp.spice and ret_buf.spice from DIR/V/sizes.json, and the write, loop, vret and powerup benches in DIR/V/benches/ at the levels and bus wiring of specs/V.toml or of the file given with `--spec`, or sca_cell.spice alone from a hand TOML file given as PATH; V is any variant with a specification file, and DIR is build by default |
| `llascasizer writecheck [--variant V] [--design D] [--rejected V] [--jobs N]` | bandwidth and phase margin of write_amp, output impedance and phase margins of ret_buf, predicted against AC runs at ss, the write path's supply current of the write bench at ss against the sum of the two blocks' predictions, and the predicted settling against the write bench with a 60 ns track on the chosen design and a rejected one at tt, ss and ff, for every variant of specs/ unless one is named; fails on an unlisted miss (`make writecheck`, whose rejected designs, candidate A alone, are the committed sizes files of tests/cases/designs/rejected/, written again by `make rejected`) |
| `python -m llascasizer.samples DIR [--bench B --figure F --corner C --count N]` | worst sample, mean and sigma of a figure over the mismatch samples of a `signoff sim ... --samples N` run, such as VRET − VREFW from the vret bench; fails on a missing or garbled sample or a wrong count |
| `llascasizer loopgain --pair FILE NAME` | phase margin, crossover and low-frequency gain of an ngspice `wrdata` loop-gain file, as printed figures |
| `llascasizer layout --variant V [--sizes PATH] [--build DIR]` | DIR/V/gds/sca_cell.gds from the same sizes |
| `llascasizer tables [--corner C]` | build/tables/C.npz, the gm/ID tables of the five MOS corners and ss at -20 C |
| `llascasizer prediction` | lookups of 22 untabulated devices against fresh operating points; fails on an unlisted miss |
| `llascasizer plot --corner C OUT.png` | gm/ID curves of one corner |
| `llascasizer decks SOURCE OUT [DECK ...]` | runs ngspice decks beside the kit's .spiceinit and collects their `name = value` figures |
| `make hand` | the decks behind doc/hand_calculation.rst, on the hand sizes of specs/hand/ rendered into build/hand/ |
| `make review` | the decks behind doc/design_review.rst, on the hand sizes of specs/hand/ rendered into build/review/ |
| `make rate` | the simulation rate of 16 extracted cells of every variant (doc/simulation_rate.rst) |
| `make figures` | doc/figures/gmid_tt.png from the tt table |

## 5. Sign-off

signoff/sca_channel.toml includes the locked specification signoff/sca_channel.limits.toml, which is a copy that is never edited. Each variant is signed off on its own, on the netlists and benches of build/V/, and `make signoff` runs one such run for every variant of VARIANTS:

```
signoff run signoff/sca_channel.toml -D variant=V
```

A verdict of SIGNOFF OPEN means that everything that failed is on signoff/pending. No release is made while that list holds a row. Each run leaves its report, decks and logs in build/signoff/sca_channel-VARIANT/.

## 6. Documents

| document | subject |
|---|---|
| doc/sca_cell.rst | the storage cell: ports, sizes, netlist, layout and sign-off |
| doc/gmid_tables.rst | the gm/ID tables: grid, quantities, lookups, accuracy and cost |
| doc/switch_sizing.rst | the switch model, the specification files and the sizes of the tool |
| doc/write_path.rst | the write amplifier's search among its candidates and the chosen design, the return-bus follower, their benches and the settling model |
| doc/hand_calculation.rst | first sizes of the storage cell, by hand |
| doc/simulation_rate.rst | cost of a transient of the cell row and the CI time budget |
| doc/design_review.rst | the design review's cases and the test or run that covers each |
