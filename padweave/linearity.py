"""Figures of the static and mc benches from the differential output at a set of codes."""

from collections import namedtuple

import numpy as np

from padweave import metrics, segments

INL_BOUND = 1.0
DNL_BOUND = 0.5
CODE_TOLERANCE = 1e-6

Judged = namedtuple("Judged", "inl dnl simulated_codes simulated_steps")


def load_resistance(current, voltage):
    """Chord resistance of a load from a two-point sweep of a test current into it."""
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if current.shape != (2,) or voltage.shape != (2,):
        raise ValueError(f"load sweep of {current.size} points, expected 2")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise ValueError("load sweep holds a non-finite value")
    if current[0] != 0 or not current[1] > 0:
        raise ValueError(f"load sweep from {current[0]:g} A to {current[1]:g} A, expected from "
                         f"0 to a positive current")
    resistance = (voltage[1] - voltage[0]) / current[1]
    if not resistance > 0:
        raise ValueError(f"load resistance of {resistance:g} ohm is not positive")
    return float(resistance)


def split_loads(codes, voltages, currents):
    """Rows of a sweep that force no test current, and the load resistance of each output.

    voltages and currents hold one sequence per output. Exactly one row must force a test
    current into each output, into that output alone, and another row at the same code must
    force none; the load is the chord resistance between the two.
    """
    codes = np.asarray(codes, dtype=float)
    voltages = [np.asarray(column, dtype=float) for column in voltages]
    currents = [np.asarray(column, dtype=float) for column in currents]
    if len(voltages) != len(currents) or codes.ndim != 1 \
            or any(column.shape != codes.shape for column in voltages + currents):
        raise ValueError("sweep columns of unequal length")
    voltages, currents = np.array(voltages), np.array(currents)
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(codes))):
        raise ValueError("a test current or code is not finite")
    quiet = np.all(currents == 0, axis=0)
    loads = []
    for output, (current, voltage) in enumerate(zip(currents, voltages)):
        forced = np.flatnonzero(current != 0)
        if len(forced) != 1:
            raise ValueError(f"{len(forced)} rows force a test current into output {output}, "
                             f"expected 1")
        row = forced[0]
        if np.count_nonzero(currents[:, row]) != 1:
            raise ValueError(f"row {row} forces a test current into more than one output")
        same = np.flatnonzero(quiet & (np.abs(codes - codes[row]) <= CODE_TOLERANCE))
        if len(same) != 1:
            raise ValueError(f"{len(same)} rows without a test current at code {codes[row]:g}, "
                             f"expected 1")
        loads.append(load_resistance([0, current[row]], [voltage[same[0]], voltage[row]]))
    return quiet, loads


def levels_by_code(codes, levels, expected):
    """Map of code to level, after checking that the sweep visited exactly the expected codes."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    expected = list(expected)
    if codes.shape != (len(expected),) or levels.shape != codes.shape:
        raise ValueError(f"{codes.size} codes in the sweep, expected {len(expected)}")
    wrong = np.flatnonzero(np.abs(codes - np.array(expected)) > CODE_TOLERANCE)
    if len(wrong):
        row = wrong[0]
        raise ValueError(f"row {row} of the sweep is at code {codes[row]:g}, "
                         f"expected {expected[row]}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("an output level is not finite")
    return dict(zip(expected, levels.tolist()))


def source_currents(source_weights, loads):
    """Source currents in A: a source moved from OUTN to OUTP changes the differential
    voltage by its current times the sum of the two loads."""
    total = sum(loads)
    return {name: weight / total for name, weight in source_weights.items()}


def _current_figures(currents):
    return {f"i_{name}_ua": currents[name] * 1e6 for name in segments.SOURCES}


def static_figures(codes, outp, outn, supply_current, loads):
    """Figures of the 256-code sweep. supply_current is ngspice's i(vdda), negative while VDDA
    delivers current. The signed gain and the supply current come first, so that a transfer
    that inl_dnl refuses still reports them in the error."""
    levels = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    by_code = levels_by_code(codes, levels, segments.CODES)
    supply_current = np.asarray(supply_current, dtype=float)
    if supply_current.shape != levels.shape or not np.all(np.isfinite(supply_current)):
        raise ValueError("supply current must be one finite value per code")

    figures = {"gain_mv": (levels[-1] - levels[0]) / segments.FULL_SCALE * 1e3,
               "offset_mv": (levels[-1] + levels[0]) / 2 * 1e3,
               "ivdda_ma": float(np.max(-supply_current)) * 1e3}
    try:
        inl, dnl = metrics.inl_dnl(levels)
    except ValueError as error:
        raise ValueError(f"{error} (gain {figures['gain_mv']:.4g} mV per code)") from None

    dnl_peak = metrics.peak(dnl)
    inl_peak = metrics.peak(inl)
    source_weights = segments.weights(by_code)
    predicted = segments.predict(source_weights, levels[0])
    model_inl, _ = metrics.inl_dnl(predicted)
    figures |= {"dnl_peak_lsb": dnl_peak.magnitude, "dnl_peak_code": dnl_peak.index + 1,
                "inl_peak_lsb": inl_peak.magnitude, "inl_peak_code": inl_peak.index,
                "inl_model_error_lsb": metrics.peak(inl - model_inl).magnitude,
                "load_p_ohm": loads[0], "load_n_ohm": loads[1]}
    figures |= _current_figures(source_currents(source_weights, loads))
    return figures


def judged_inl_dnl(levels, predicted):
    """INL at every code and DNL at every step of a mismatch sample, each from the simulated
    levels where they exist and from the prediction elsewhere.

    levels maps each simulated code to its level and must hold codes 0 and 255; predicted holds
    all 256 predicted levels. A simulated code takes its INL against the line through the
    simulated levels at 0 and 255, and a step whose two codes were both simulated takes its DNL
    in the LSB of that line. Every other code and step keeps the INL and DNL of the prediction
    against its own endpoint line, so that no value mixes the two transfers. Returns the two
    arrays and the masks of the simulated codes and steps.
    """
    predicted = np.asarray(predicted, dtype=float)
    if predicted.shape != segments.CODES.shape:
        raise ValueError(f"{predicted.size} predicted levels, expected {segments.CODES.size}")
    codes = sorted(segments.check_code(code) for code in levels)
    if not codes or codes[0] != 0 or codes[-1] != segments.FULL_SCALE:
        raise ValueError(f"no simulated level at code 0 or {segments.FULL_SCALE}")
    values = np.array([levels[code] for code in codes], dtype=float)
    simulated = np.zeros(segments.CODES.size, dtype=bool)
    simulated[codes] = True
    steps = simulated[:-1] & simulated[1:]

    # the codes between are filled from the simulated levels alone and then discarded
    simulated_inl, simulated_dnl = metrics.inl_dnl(np.interp(segments.CODES, codes, values))
    predicted_inl, predicted_dnl = metrics.inl_dnl(predicted)
    return Judged(np.where(simulated, simulated_inl, predicted_inl),
                  np.where(steps, simulated_dnl, predicted_dnl), simulated, steps)


def mc_figures(codes, outp, outn, loads):
    """Figures of the mismatch bench: INL and DNL of all 256 codes, simulated at the 36 codes of
    the bench and predicted from the 19 source currents elsewhere, and the carry steps at the 15
    thermometer boundaries against the prediction."""
    levels = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    by_code = levels_by_code(codes, levels, segments.mc_codes())
    source_weights = segments.weights(by_code)
    predicted = segments.predict(source_weights, by_code[0])
    judged = judged_inl_dnl(by_code, predicted)
    lsb = (predicted[-1] - predicted[0]) / segments.FULL_SCALE
    carry = metrics.peak(segments.carry_errors(by_code, predicted, lsb))
    currents = source_currents(source_weights, loads)
    msbs = np.array([currents[name] for name in segments.MSB_SOURCES])
    inl_peak = metrics.peak(judged.inl)
    dnl_peak = metrics.peak(judged.dnl)

    figures = {"inl_pass": int(inl_peak.magnitude <= INL_BOUND),
               "inl_peak_lsb": inl_peak.magnitude, "inl_peak_code": inl_peak.index,
               "inl_peak_simulated": int(judged.simulated_codes[inl_peak.index]),
               "dnl_pass": int(dnl_peak.magnitude <= DNL_BOUND),
               "dnl_peak_lsb": dnl_peak.magnitude, "dnl_peak_code": dnl_peak.index + 1,
               "dnl_peak_simulated": int(judged.simulated_steps[dnl_peak.index]),
               "carry_error_lsb": carry.magnitude,
               "carry_error_code": segments.carry_codes()[carry.index][1],
               "msb_sigma_pct": float(np.std(msbs, ddof=1) / np.mean(msbs) * 100),
               "load_p_ohm": loads[0], "load_n_ohm": loads[1]}
    figures |= _current_figures(currents)
    total = sum(loads)
    for code in segments.mc_codes()[1:]:
        figures[f"out_{code}_ua"] = (by_code[code] - by_code[0]) / total * 1e6
    return figures
