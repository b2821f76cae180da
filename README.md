# Padweave

Padweave is a Python library that writes Magic Tcl for analog layout primitives on SKY130: a unit current source with dummies, P+ and N+ guard rings, a common-centroid source array, a matched switch pair and a row of standard cells in a deep N-well, and in a later step shielded routes. Its first block is `dac8`, an 8-bit segmented current-steering DAC on the 1.8 V devices, meant to sit beside digital logic. The arrays, switch pairs and rings are regenerated from source, never redrawn by hand.

## Use

The flow needs the tools of the `chip` machine on `PATH` (Magic, Netgen, KLayout, xschem, ngspice) and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`).

```
make
make check
```

`make` builds every layout, netlist and view from source into `build/`: `build/mag/CELL.mag` and `build/gds/CELL.gds` for every cell through Magic, `build/netlist/CELL.spice` from the xschem schematics in `xschem/`, and `build/benches/NAME.spice` from the testbenches in `xschem/tb/`. `make check` builds the same, runs the tests and then sign-off. Nothing else needs to be set up. `make` installs numpy, pytest and scipy with pip where one of them is missing, and creates the `.xschem` folder that xschem needs in `HOME`. The package itself is never installed: the Makefile puts the checkout on `PYTHONPATH`, so every process that it starts imports this checkout's code, even where another clone was installed with `pip install -e`.

| Command | Effect |
|---|---|
| `make` | Layouts, netlists and views into `build/` |
| `make check` | `make`, pytest, `signoff run signoff/dac8.toml`, then the open items in `signoff/pending` |
| `make benches` | Netlists the testbenches into `build/benches/` and writes the lines that they include into `build/stimulus/` |
| `make sizing` | Prints the sizing tables: unit source, switches, latch and drivers with their gate crossing, skew, common-node dip and output-current figures, and the headroom of an MSB stack at five conditions |
| `make codemap` | Runs the code-mapping check of `dac8` on its schematic at tt, ss and ff |
| `make characterise` | Re-runs the `pfet_01v8` mismatch characterisation at tt, ss and ff into `tests/cases/pfet_mismatch*.csv` |
| `make tile-mismatch` | Re-runs the mismatch simulation of the extracted `unit_source_tile` into `tests/cases/tile_mismatch.csv` |
| `make results` | Both of the above |

`python3 -m pytest -m "not live"` runs the tests that start no ngspice, Magic or xschem, on a built tree, in under a minute (986 tests in 41 s on an 8-core machine that was running other simulations). The tests marked `live` start those tools, and `make check` runs all of them.

The result files in `tests/cases/` are committed, each with the command that made it on its first line. `make check` reads them and does not rebuild them, because the characterisation takes about 25 CPU-minutes at each corner.

## Sign-off

The project needs the machine's `signoff` command. Its configuration is `signoff/dac8.toml`, which includes the locked specification `signoff/dac8.limits.toml`. The last line of `signoff run` gives the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items, which `make check` prints.

## Layout of the repository

| Path | Content |
|---|---|
| `padweave/tech/sky130.py` | Design rules, layers and device names of the kit |
| `padweave/magic.py` | Magic Tcl writer and runner |
| `padweave/layout/` | Primitives and test cells (`python3 -m padweave.layout`), and pictures of built cells (`python3 -m padweave.layout.picture GDS PNG`, `make pictures`) |
| `padweave/substrate.py` | The project's substrate check: the guard rings of a cell (`python3 -m padweave.substrate rings GDS`), the separation of the analog N-wells from the deep N-well and the standard cells inside it (`wells GDS`), and both on one file (`all GDS`) |
| `padweave/sizing/` | Unit sizing from the mismatch budget, switch and driver sizing, headroom |
| `padweave/codemap.py` | Code-mapping check of the `dac8` schematic |
| `padweave/bins.py` | Devices on interior bin edges of the kit's models and their operating points at the edges (`python3 -m padweave.bins list` or `check`, `doc/bin_edges.rst`) |
| `padweave/post.py` | Post scripts of the sign-off benches (`python3 -m padweave.post NAME`) |
| `padweave/metrics.py` | INL, DNL, coherent sampling, spectrum, SNR, THD, SNDR, SFDR, ENOB and the least-squares residual, described in `doc/metrics.rst` |
| `padweave/benches/` | Stimulus and analysis lines that the testbenches include (`python3 -m padweave.benches`), written by `make benches` into `build/stimulus/` |
| `padweave/pole.py` | Output pole of `dac8` on its schematic and the single-pole estimate of its settling time (`python3 -m padweave.pole --corner tt --delay SECONDS`) |
| `padweave/sideband.py` | Hand estimate of the ripple sidebands from the clock-to-output delay at `VDDD` plus and minus 50 mV (`python3 -m padweave.sideband --corner tt`) |
| `padweave/switching.py` | Common-node dip, summed output current and differential-current crossing of a switch pair in a transition |
| `padweave/segments.py`, `padweave/linearity.py` | Sources that each code turns on, and the figures of the `static` and `mc` benches |
| `padweave/spice.py`, `char/` | Simulation conditions, decks and the ngspice runner of the project's own runs |
| `padweave/crossings.py`, `char/crossings.toml` | The four crossings of `doc/crossings.rst` for `signoff sim`, and the gate delays, skew parts, pfet current per width, headroom and `VDDD` current at them (`python3 -m padweave.crossings`) |
| `padweave/gradient.py` | INL and DNL of the source array placement under linear and quadratic gradients, against the same map in plain order and a row-by-row placement (`python3 -m padweave.gradient`, described in the study *Gradients across the source array* in `doc/`) |
| `padweave/spread.py` | Spread of the 19 source currents over the mismatch samples of a sign-off run, against the sizing's prediction and a second run (`python3 -m padweave.spread FOLDER [OTHER]`) |
| `xschem/` | Schematics and symbols of `dac8` and its cells |
| `xschem/tb/` | Testbenches, described in `doc/benches.rst` |
| `signoff/` | Sign-off configuration, locked limits and open items |
| `doc/` | Design notes |
| `datasheet/` | Datasheet of `dac8`, a draft with the definitions of its figures |
| `tests/` | pytest cases, `tests/cases/` for inputs the project writes |
