"""Spread of the 19 source currents over the mismatch samples of sign-off's mc runs."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from padweave import segments
from padweave.sizing import unit

CONFIDENCE = 0.95
LINE = re.compile(r"^(\w+) = (\S+)$")


def read_sample(path):
    """Source currents in uA from the post output of one mc sample."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}: unread line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    missing = [name for name in segments.SOURCES if f"i_{name}_ua" not in figures]
    if missing:
        raise ValueError(f"{path}: no current of {', '.join(missing)}")
    return [figures[f"i_{name}_ua"] for name in segments.SOURCES]


def read_run(folder, corner):
    """Currents of every sample of a corner, one row per sample in sample order."""
    runs = Path(folder) / "spec" / "mc"
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
    found = sorted((int(match.group(1)), path) for path in runs.glob(f"{corner}_sample_*")
                   if (match := pattern.match(path.name)))
    if len(found) < 2:
        raise ValueError(f"{runs}: {len(found)} samples at {corner}, at least 2 needed")
    return np.array([read_sample(path / "post.log") for _, path in found])


def normalised(currents):
    """Each source in units of its own sample's mean unit current, which takes out the shift
    that the bias gives every source of a sample alike."""
    currents = np.asarray(currents, dtype=float)
    units = np.array([segments.UNITS[name] for name in segments.SOURCES], dtype=float)
    mean_unit = currents.sum(axis=1, keepdims=True) / units.sum()
    return currents / units / mean_unit


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] < 2:
        raise ValueError("relative sigma needs at least 2 samples of each source")
    return values.std(axis=0, ddof=1) / values.mean(axis=0)


def pooled(sigmas, names=segments.MSB_SOURCES):
    indices = [segments.SOURCES.index(name) for name in names]
    return float(np.sqrt(np.mean(np.asarray(sigmas)[indices] ** 2)))


def predicted(sigma_unit):
    """Relative sigma of each normalised source from the unit's: sigma_u^2 (1/n - 1/255)."""
    units = np.array([segments.UNITS[name] for name in segments.SOURCES], dtype=float)
    return sigma_unit * np.sqrt(1 / units - 1 / units.sum())


def sigma_band(samples, sources=1, confidence=CONFIDENCE):
    """Range of sigma estimate over true sigma that holds with the given confidence."""
    from scipy.stats import chi2
    freedom = sources * (samples - 1)
    tail = (1 - confidence) / 2
    return (math.sqrt(chi2.ppf(tail, freedom) / freedom),
            math.sqrt(chi2.ppf(1 - tail, freedom) / freedom))


def ratio_band(samples, other, sources=1, confidence=CONFIDENCE):
    """Range of the ratio of two sigma estimates of one true sigma."""
    from scipy.stats import f
    tail = (1 - confidence) / 2
    first, second = sources * (samples - 1), sources * (other - 1)
    return math.sqrt(f.ppf(tail, first, second)), math.sqrt(f.ppf(1 - tail, first, second))


def report(folder, other, corners):
    lines = []
    for corner in corners:
        first = read_run(folder, corner)
        raw, norm = relative_sigma(first), relative_sigma(normalised(first))
        expected = predicted(unit.fit(unit.CHARACTERISATIONS[corner], corner).sigma(
            unit.Candidate(4.0, 2.0)))
        low, high = sigma_band(len(first))
        pool_low, pool_high = sigma_band(len(first), len(segments.MSB_SOURCES))
        lines.append(f"{corner}: {len(first)} samples; sigma band of one source "
                     f"{low:.3f} to {high:.3f}, of the pooled MSB sources {pool_low:.3f} to "
                     f"{pool_high:.3f} times the true sigma")
        header = "source    raw %   norm %   pred %   norm/pred"
        if other is not None:
            second = read_run(other, corner)
            raw2, norm2 = relative_sigma(second), relative_sigma(normalised(second))
            ratio_low, ratio_high = ratio_band(len(first), len(second))
            lines.append(f"  second run: {len(second)} samples; band of a ratio of one source "
                         f"{ratio_low:.3f} to {ratio_high:.3f}")
            header += "   raw2 %   norm2 %   norm/norm2"
        lines.append("  " + header)
        for index, name in enumerate(segments.SOURCES):
            row = (f"  {name:6s} {100 * raw[index]:7.3f} {100 * norm[index]:8.3f} "
                   f"{100 * expected[index]:8.3f} {norm[index] / expected[index]:10.3f}")
            if other is not None:
                row += (f" {100 * raw2[index]:8.3f} {100 * norm2[index]:9.3f} "
                        f"{norm[index] / norm2[index]:12.3f}")
            lines.append(row)
        row = (f"  MSB pooled       {100 * pooled(norm):8.3f} {100 * pooled(expected):8.3f} "
               f"{pooled(norm) / pooled(expected):10.3f}")
        if other is not None:
            pool_ratio = ratio_band(len(first), len(second), len(segments.MSB_SOURCES))
            row += (f"          {100 * pooled(norm2):9.3f} {pooled(norm) / pooled(norm2):12.3f}"
                    f"  (ratio band {pool_ratio[0]:.3f} to {pool_ratio[1]:.3f})")
        lines.append(row)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.spread")
    parser.add_argument("folder", type=Path)
    parser.add_argument("other", type=Path, nargs="?")
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args(argv)
    try:
        lines = report(args.folder, args.other, args.corners.split(","))
    except (ValueError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
