"""Post scripts of the sign-off benches: python3 -m padweave.post NAME, in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from padweave import codemap, linearity, metrics, segments, switching, waveform
from padweave.benches import dc, tran
from padweave.sizing import driver

STARTUP_BAND = 0.01
# the last part of a settle hold, over which the output must have stopped moving
SETTLED_SPAN = 2e-9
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


def sweep(folder, bench, columns):
    """The columns of NAME_codes.txt at the rows without a test current, and the two loads."""
    name = f"{bench}_codes.txt"
    outputs = [f"v({node})" for node in dc.OUTPUTS]
    tests = [f"v({node})" for node in dc.TEST_NODES]
    table = read_table(Path(folder) / name, list(dict.fromkeys(["v(code)", *outputs, *columns,
                                                                 *tests])))
    try:
        quiet, loads = linearity.split_loads(table["v(code)"], [table[key] for key in outputs],
                                             [table[key] for key in tests])
    except ValueError as error:
        raise OutputError(f"{name}: {error}") from None
    return {key: table[key][quiet] for key in columns}, loads


def static(folder):
    table, loads = sweep(folder, "static", ["v(code)", "v(outp)", "v(outn)", "i(vdda)"])
    try:
        figures = linearity.static_figures(table["v(code)"], table["v(outp)"],
                                           table["v(outn)"], table["i(vdda)"], loads)
        mapping = codemap.check({"v-sweep": table["v(code)"], "v(outp)": table["v(outp)"],
                                 "v(outn)": table["v(outn)"], "i(vdda)": table["i(vdda)"]})
    except ValueError as error:
        raise OutputError(f"static_codes.txt: {error}") from None
    figures |= {"mapping_error_units": mapping.greatest_error, "mapping_worst_code": mapping.worst}
    return figures, []


def mc(folder):
    table, loads = sweep(folder, "mc", ["v(code)", "v(outp)", "v(outn)"])
    try:
        figures = linearity.mc_figures(table["v(code)"], table["v(outp)"], table["v(outn)"],
                                       loads)
    except ValueError as error:
        raise OutputError(f"mc_codes.txt: {error}") from None
    return figures, []


def _run_error(name, error):
    return OutputError(f"{name}: {error}")


def differential(table):
    return table["v(outp)"] - table["v(outn)"]


def step_delay(time, value, clock, fs=tran.FS):
    """Delay from a falling CLK edge to the output's crossing of the middle of the step that
    the edge passes, in either sense. The levels are read half a period before the edge and
    one period after it, so a delay outside 0 to one clock period is refused."""
    before, after = clock - 0.5 / fs, clock + 1 / fs
    low, high = (float(level) for level in np.interp([before, after], time, value))
    if high == low:
        raise ValueError(f"the output does not step within one clock period of the CLK edge "
                         f"at {clock:g} s")
    delay = waveform.edge(time, value, (low + high) / 2, high > low, before) - clock
    if not 0 <= delay <= 1 / fs:
        raise ValueError(f"clock-to-output delay of {delay * 1e9:.4g} ns at {clock:g} s is "
                         f"outside 0 to one clock period, {1e9 / fs:g} ns")
    return delay


def window_delay(time, value, fs=tran.FS):
    """The delay of the bench's full-scale step, by which every window of the record is
    shifted: the clock-to-output delay measured in the same run."""
    clock = tran.delay_clock(fs)
    if not np.interp(clock + 1 / fs, time, value) > np.interp(clock - 0.5 / fs, time, value):
        raise ValueError(f"the output does not rise within one clock period of the full-scale "
                         f"step at {clock:g} s")
    return step_delay(time, value, clock, fs)


def record_samples(time, value, delay, fs=tran.FS, n=tran.N, warmup=tran.WARMUP):
    """The per-period averages of a waveform over the n samples of the record, each from one
    falling CLK edge to the next, both shifted by the clock-to-output delay."""
    starts, stops = tran.record_windows(fs, n, warmup, delay)
    return waveform.window_means(time, value, starts, stops)


def dynamic_figures(samples, m=tran.M):
    """SFDR, SNR, THD, SNDR and ENOB of the per-period averages, after DC is removed."""
    record = metrics.remove_dc(samples)
    return {"sfdr_dbc": metrics.sfdr(record, m), "snr_db": metrics.snr(record, m),
            "thd_db": metrics.thd(record, m), "sndr_db": metrics.sndr(record, m),
            "enob_bits": metrics.enob(record, m)}


def write_samples(path, samples):
    """The per-period averages, one per line, for a second reading of the record."""
    Path(path).write_text("".join(f"{value:.12e}\n" for value in samples))


def _samples(folder, bench):
    name = f"{bench}_out.txt"
    table = read_table(Path(folder) / name, ["time", "v(outp)", "v(outn)"])
    value = differential(table)
    try:
        delay = window_delay(table["time"], value)
        samples = record_samples(table["time"], value, delay)
    except ValueError as error:
        raise _run_error(name, error) from None
    write_samples(Path(folder) / f"{bench}_samples.txt", samples)
    return name, samples, delay


def residual_figures(samples, codes=None, m=tran.M, ripple_bin=tran.RIPPLE_BIN):
    """The record less its least-squares fit of gain times code plus offset, read against a
    full-scale sine of the fitted gain: spur_dbfs is the greatest of the ripple bin and its
    products with the tone, harmonic_dbfs the greatest of harmonics 2 to 7, each with its bin.
    The ripple bins hold no harmonic, so the DAC's own distortion never reads as a ripple spur.
    """
    codes = tran.fft_codes(m, len(samples)) if codes is None else codes
    fit = metrics.residual(samples, codes)
    # the fit leaves no mean but its rounding, which spectrum would refuse as DC on a record
    # that follows its codes exactly
    residual = metrics.remove_dc(fit.residual)
    full_scale = fit.gain * segments.FULL_SCALE / 2
    figures = {}
    for name, bins in (("spur", tran.ripple_bins(m, len(samples), ripple_bin)),
                       ("harmonic", metrics.harmonic_bins(m, len(samples)))):
        levels = [metrics.bin_dbfs(residual, m, k, full_scale) for k in bins]
        worst = int(np.argmax(levels))
        figures |= {f"{name}_dbfs": levels[worst], f"{name}_bin": bins[worst]}
    return figures, fit


def fft(folder):
    name, samples, delay = _samples(folder, "fft")
    try:
        figures = dynamic_figures(samples)
        residual, _ = residual_figures(samples)
    except ValueError as error:
        raise _run_error(name, error) from None
    figures |= {f"residual_{key}": value for key, value in residual.items()}
    return figures | {"window_delay_ns": delay * 1e9}, []


def ripple(folder):
    name, samples, delay = _samples(folder, "ripple")
    try:
        figures, fit = residual_figures(samples)
    except ValueError as error:
        raise _run_error(name, error) from None
    return figures | {"gain_mv": fit.gain * 1e3, "window_delay_ns": delay * 1e9}, []


def settling(time, value, steps):
    """settling_ns in seconds: the larger, over the code changes, of the time from the falling
    CLK edge until the differential output stays within half an LSB of its value at the end
    of the hold. The LSB is the full-scale step over 255.

    The value at the end of the hold stands for the settled level only if the output has
    stopped moving: one that moved by more than half the band over the last SETTLED_SPAN of
    the hold is refused.
    """
    finals = [float(np.interp(stop, time, value)) for _, stop, _ in steps]
    befores = [float(np.interp(start, time, value)) for start, _, _ in steps]
    band = tran.settle_band(min(finals + befores), max(finals + befores))
    for (start, stop, rising), before, final in zip(steps, befores, finals):
        if (final > before) != rising:
            raise ValueError(f"the output moves the wrong way at {start:g} s")
        moved = abs(final - float(np.interp(stop - SETTLED_SPAN, time, value)))
        if moved > band / 2:
            raise ValueError(f"the output is still moving at the end of the hold at {stop:g} s: "
                             f"{moved * 1e3:.3g} mV over the last {SETTLED_SPAN * 1e9:g} ns, "
                             f"against half an LSB of {band * 1e3:.3g} mV")
    return max(waveform.settling_time(time, value, start, stop, final, band)
               for (start, stop, _), final in zip(steps, finals))


def channel_edges(table, name, clocks):
    """Gate and common-node figures of one channel at each clock edge, from the same function
    as the channel deck of the sizing code. The current figures of that deck need device
    vectors, which an extracted netlist lacks, so they stay in make sizing."""
    channel = {"time": table["time"], "v(gp)": table[tran.gate(name, "p")],
               "v(gn)": table[tran.gate(name, "n")], "v(com)": table[tran.common(name)]}
    supply = float(np.interp(clocks[0], table["time"], table["v(vddd)"]))
    return driver.gate_edges(channel, supply, clocks)


def settle(folder):
    name = "settle_out.txt"
    table = read_table(Path(folder) / name, ["time"] + tran.settle_columns())
    steps = tran.settle_steps()
    clocks = [start for start, _, _ in steps]
    try:
        figures = {"settling_ns": settling(table["time"], differential(table), steps) * 1e9}
        edges = {channel: channel_edges(table, channel, clocks) for channel, _ in tran.CHANNELS}
        gates = [[edge.delay for edge in items] for items in edges.values()]
        every = [edge for items in edges.values() for edge in items]
        figures.update({
            "skew_ps": switching.skew(gates) * 1e12,
            "crossing_frac": max(edge.fraction for edge in every),
            "common_node_dip_v": max(edge.dip for edge in every),
            "gate_delay_ps": max(edge.delay for edge in every) * 1e12})
    except (ValueError, RuntimeError) as error:
        raise _run_error(name, error) from None
    return figures, []


POSTS = {"bias_startup": bias_startup, "static": static, "mc": mc, "fft": fft, "ripple": ripple,
         "settle": settle}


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
