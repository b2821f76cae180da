"""Post scripts of the sign-off benches: python3 -m padweave.post NAME, in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from padweave import linearity

STARTUP_BAND = 0.01
SUPPLY_REACHED = 0.999


class OutputError(ValueError):
    pass


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path.name}: missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise OutputError(f"{path.name}: not text") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise OutputError(f"{path.name}: no data rows")
    header = [name.lower() for name in lines[0]]
    absent = [name for name in columns if name not in header]
    if absent:
        raise OutputError(f"{path.name}: no column {', '.join(absent)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise OutputError(f"{path.name}: a row that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise OutputError(f"{path.name}: rows of {len(header)} numbers expected")
    if not np.all(np.isfinite(rows)):
        raise OutputError(f"{path.name}: non-finite values")
    return {name: rows[:, header.index(name)] for name in columns}


def startup_time(time, currents, final, ramp_end, band=STARTUP_BAND):
    """Time after ramp_end from which every current stays within band of its final value.

    currents has one row per source and one column per time point. Returns (time, settled);
    a current that is outside the band at the last point gives the length of the run after
    the ramp, a lower bound, with settled False.
    """
    time = np.asarray(time, dtype=float)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    final = np.atleast_1d(np.asarray(final, dtype=float))
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be a rising sequence of at least two points")
    if currents.shape != (len(final), len(time)) or len(final) == 0:
        raise ValueError(f"currents of shape {currents.shape} do not match "
                         f"{len(final)} final values and {len(time)} time points")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(final))):
        raise ValueError("non-finite current")
    if np.any(final <= 0):
        raise ValueError("a final current is not positive, so no source is on")
    if not time[0] <= ramp_end <= time[-1]:
        raise ValueError(f"ramp end {ramp_end:g} s lies outside the run")
    outside = np.any(np.abs(currents - final[:, None]) > band * final[:, None], axis=0)
    if outside[-1]:
        return time[-1] - ramp_end, False
    if not outside.any():
        return 0.0, True
    entered = time[np.flatnonzero(outside)[-1] + 1]
    return max(entered - ramp_end, 0.0), True


def ramp_end(time, supply_wave, supply):
    """First time at which the supply wave reaches SUPPLY_REACHED of its final value."""
    if not supply > 0:
        raise ValueError(f"final supply {supply!r} V is not positive")
    reached = np.flatnonzero(np.asarray(supply_wave) >= SUPPLY_REACHED * supply)
    if len(reached) == 0:
        raise ValueError("VDDA never reaches its final value in the transient")
    return float(np.asarray(time)[reached[0]])


def bias_startup(folder):
    sources = [f"m{index}" for index in range(1, 16)] + ["l3", "l2", "l1", "l0"]
    columns = ["v(vdda)"] + [f"i(v{name})" for name in sources] + ["i(vsink)"]
    final = read_table(Path(folder) / "bias_startup_op.txt", columns)
    tran = read_table(Path(folder) / "bias_startup_tran.txt", ["time"] + columns)

    try:
        end = ramp_end(tran["time"], tran["v(vdda)"], final["v(vdda)"][-1])
    except ValueError as error:
        raise OutputError(str(error)) from None

    currents = np.array([tran[f"i(v{name})"] for name in sources])
    final_currents = np.array([final[f"i(v{name})"][-1] for name in sources])
    try:
        time, settled = startup_time(tran["time"], currents, final_currents, end)
    except ValueError as error:
        raise OutputError(str(error)) from None

    figures = {"startup_us": time * 1e6, "startup_settled": int(settled)}
    figures["iref_ua"] = final["i(vsink)"][-1] * 1e6
    for name, current in zip(sources, final_currents):
        figures[f"i_{name}_ua"] = current * 1e6
    notes = [] if settled else [f"bias_startup: a source is not within {STARTUP_BAND:.0%} of its "
                                f"final current at the end of the run, so startup_us is a "
                                f"lower bound"]
    return figures, notes


def _loads(folder, bench):
    loads = []
    for node in ("outp", "outn"):
        name = f"{bench}_load_{node}.txt"
        table = read_table(Path(folder) / name, ["i-sweep", f"v({node})"])
        try:
            loads.append(linearity.load_resistance(table["i-sweep"], table[f"v({node})"]))
        except ValueError as error:
            raise OutputError(f"{name}: {error}") from None
    return loads


def static(folder):
    name = "static_codes.txt"
    table = read_table(Path(folder) / name, ["v(code)", "v(outp)", "v(outn)", "i(vdda)"])
    loads = _loads(folder, "static")
    try:
        figures = linearity.static_figures(table["v(code)"], table["v(outp)"],
                                           table["v(outn)"], table["i(vdda)"], loads)
    except ValueError as error:
        raise OutputError(f"{name}: {error}") from None
    return figures, []


def mc(folder):
    name = "mc_codes.txt"
    table = read_table(Path(folder) / name, ["v(code)", "v(outp)", "v(outn)"])
    loads = _loads(folder, "mc")
    try:
        figures = linearity.mc_figures(table["v(code)"], table["v(outp)"], table["v(outn)"],
                                       loads)
    except ValueError as error:
        raise OutputError(f"{name}: {error}") from None
    return figures, []


POSTS = {"bias_startup": bias_startup, "static": static, "mc": mc}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m padweave.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, notes = POSTS[argv[0]](folder)
    except OutputError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
