import csv
import dataclasses
import functools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from padweave import characterise, spice

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases"
CORNERS = tuple(characterise.CORNERS)
CHARACTERISATIONS = {corner: CASES / ("pfet_mismatch.csv" if corner == "tt"
                                      else f"pfet_mismatch_{corner}.csv")
                     for corner in CORNERS}
CHARACTERISATION = CHARACTERISATIONS["tt"]
TILE = CASES / "tile_mismatch.csv"
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
CORNER_ROWS = ("inl", "dnl_mismatch")

UNIT_CURRENT = 4e-6
MSB_SOURCES = 15
MSB_UNITS = 16
LSB_UNITS = (8, 4, 2, 1)
LIVE_UNITS = MSB_SOURCES * MSB_UNITS + sum(LSB_UNITS)
DUMMY_UNITS = 69
BIAS_ALLOWANCE = 50e-6

INL_LIMIT = 1.0
DNL_LIMIT = 0.5
YIELD_TARGET = 0.999
ROW_SAMPLES = 40
ROW_PASSES = 38
DNL_ROW_TARGET = 0.9

# the prediction is only held to this by the tile check, so every candidate is judged at its
# predicted sigma raised by the same fraction
MODEL_ALLOWANCE = 0.20

DRAWS = 20000
SEED = 8

ASPECT = 2.0
GRID_WIDTHS = (2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 6.0, 8.0)
MIN_SIZES = 2
MIN_SAMPLES = 10

COLUMNS = ("record", "w_um", "l_um", "sample", "seed", "vsg_v", "gm_over_i", "current_a",
           "sigma_rel")
TILE_COLUMNS = ("record", "sample", "seed", "vbp_v", "unit", "w_um", "l_um", "current_a")
TILE_AGREEMENT = MODEL_ALLOWANCE
REQUIRED = {
    "sample": ("w_um", "l_um", "sample", "seed", "vsg_v", "gm_over_i", "current_a"),
    "summary": ("w_um", "l_um", "vsg_v", "gm_over_i", "current_a", "sigma_rel"),
}


class UnitRefused(ValueError):
    pass


@dataclass(frozen=True)
class Candidate:
    width: float
    length: float

    @property
    def area(self):
        return self.width * self.length

    @property
    def label(self):
        return f"{self.width:g} x {self.length:g}"


@dataclass
class SizeData:
    width: float
    length: float
    vsg: float
    gm_over_i: float
    currents: np.ndarray

    @property
    def area(self):
        return self.width * self.length

    @property
    def sigma_rel(self):
        return characterise.relative_spread([float(current) for current in self.currents])


@dataclass
class Pelgrom:
    a_beta: float
    a_vt: float
    terms: int

    def sigma(self, gm_over_i, area):
        return math.sqrt((self.a_beta ** 2 + (gm_over_i * self.a_vt) ** 2) / area)


@dataclass
class GmRelation:
    coefficients: np.ndarray

    @staticmethod
    def basis(width, length, terms):
        ratio = math.log(width / length)
        return np.array([1.0, ratio, ratio ** 2, math.log(length)][:terms])

    def gm_over_i(self, width, length):
        return float(self.basis(width, length, len(self.coefficients)) @ self.coefficients)


@dataclass
class Model:
    pelgrom: Pelgrom
    relation: GmRelation
    sizes: list

    def sigma(self, candidate):
        gm_over_i = self.relation.gm_over_i(candidate.width, candidate.length)
        return self.pelgrom.sigma(gm_over_i, candidate.area)


@dataclass
class Assessment:
    candidate: Candidate
    predicted: float
    sigma: float
    inl_p95: float
    inl_yield: float
    dnl_p95: float
    dnl_yield: float
    corner: str | None = None
    corners: dict = dataclasses.field(default_factory=dict)

    @property
    def accepted(self):
        return self.inl_yield >= YIELD_TARGET

    @property
    def inl_row(self):
        return row_pass_probability(self.inl_yield)

    @property
    def dnl_row(self):
        return row_pass_probability(self.dnl_yield, ROW_SAMPLES)

    @property
    def refusal(self):
        if not self.accepted:
            return "INL yield"
        if self.dnl_row < DNL_ROW_TARGET:
            return "DNL row"
        return None


# characterisation file

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def read_characterisation(path=CHARACTERISATION, corner=None):
    path = Path(path)
    lines = _data_lines(path)
    if corner is not None:
        named = _named_corner(path)
        if named != corner:
            raise ValueError(f"{path}: expected models of corner {corner}, the file names "
                             f"{named or 'none'}")
    reader = csv.DictReader(lines)
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path}: missing column(s) {', '.join(missing)}")

    summaries, samples = {}, {}
    for number, row in enumerate(reader, start=2):
        kind = row["record"]
        if kind not in REQUIRED:
            raise ValueError(f"{path} data line {number}: unknown record {kind!r}")
        if None in row.values() or None in row:
            raise ValueError(f"{path} data line {number}: wrong number of fields")
        values = {name: _number(row[name], f"{path} data line {number}, {name}")
                  for name in REQUIRED[kind]}
        key = (values["w_um"], values["l_um"])
        if key[0] <= 0 or key[1] <= 0 or values["current_a"] <= 0:
            raise ValueError(f"{path} data line {number}: size and current must be positive")
        if kind == "summary":
            if key in summaries:
                raise ValueError(f"{path}: two summary rows for {key[0]:g} x {key[1]:g}")
            summaries[key] = values
        else:
            samples.setdefault(key, []).append(values["current_a"])

    for key in samples:
        if key not in summaries:
            raise ValueError(f"{path}: samples at {key[0]:g} x {key[1]:g} have no summary row")
    sizes = []
    for key, summary in summaries.items():
        count = len(samples.get(key, []))
        if count < MIN_SAMPLES:
            raise ValueError(f"{path}: {count} samples at {key[0]:g} x {key[1]:g} um, "
                             f"at least {MIN_SAMPLES} needed")
        sizes.append(SizeData(key[0], key[1], summary["vsg_v"], summary["gm_over_i"],
                              np.array(samples[key])))
    if len(sizes) < MIN_SIZES:
        raise ValueError(f"{path}: {len(sizes)} size(s), at least {MIN_SIZES} needed")
    return sorted(sizes, key=lambda size: (size.area, size.width))


def _named_corner(path):
    match = re.search(r"^# .*combined models (\w+) \(nominal\) and (\w+)_mm \(mismatch\)",
                      Path(path).read_text(), re.M)
    if not match or match.group(1) != match.group(2):
        return None
    return match.group(1)


def _data_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"file not found: {path}")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header and no data")
    return lines


def read_tile(path=TILE):
    path = Path(path)
    reader = csv.DictReader(_data_lines(path))
    missing = [name for name in TILE_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path}: missing column(s) {', '.join(missing)}")

    samples, sizes = {}, set()
    for number, row in enumerate(reader, start=2):
        if None in row.values() or None in row:
            raise ValueError(f"{path} data line {number}: wrong number of fields")
        if row["record"] == "nominal":
            continue
        if row["record"] != "sample":
            raise ValueError(f"{path} data line {number}: unknown record {row['record']!r}")
        values = {name: _number(row[name], f"{path} data line {number}, {name}")
                  for name in TILE_COLUMNS[1:]}
        if values["current_a"] <= 0:
            raise ValueError(f"{path} data line {number}: current must be positive")
        sizes.add((values["w_um"], values["l_um"]))
        unit = int(values["unit"])
        if unit in samples.setdefault(int(values["sample"]), {}):
            raise ValueError(f"{path}: unit {unit} twice in sample {int(values['sample'])}")
        samples[int(values["sample"])][unit] = values["current_a"]

    if len(sizes) != 1:
        raise ValueError(f"{path}: expected one unit size, found {sorted(sizes)}")
    if len(samples) < MIN_SAMPLES:
        raise ValueError(f"{path}: {len(samples)} samples, at least {MIN_SAMPLES} needed")
    units = sorted(next(iter(samples.values())))
    if any(sorted(row) != units for row in samples.values()):
        raise ValueError(f"{path}: not every sample holds the same units")
    currents = np.array([[samples[sample][unit] for unit in units] for sample in sorted(samples)])
    (width, length), = sizes
    return currents, Candidate(width, length)


def pooled_sigma(currents):
    # each unit keeps its own mean, so a systematic offset between units does not count
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[0] < 2 or currents.shape[1] < 1:
        raise ValueError("pooled sigma needs a samples x units array with at least 2 samples")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("pooled sigma of non-finite or non-positive currents")
    deviations = currents - currents.mean(axis=0)
    variance = np.sum(deviations ** 2) / (currents.shape[1] * (currents.shape[0] - 1))
    return float(math.sqrt(variance) / currents.mean())


def agrees(predicted, measured, tolerance=TILE_AGREEMENT):
    for name, value in (("predicted", predicted), ("measured", measured)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} sigma {value!r} is not a positive number")
    return abs(predicted / measured - 1) <= tolerance


def tile_agreement(model=None, path=TILE):
    model = model or default_model()
    currents, candidate = read_tile(path)
    measured = pooled_sigma(currents)
    predicted = model.sigma(candidate)
    return candidate, measured, predicted, predicted / measured - 1


# fits

def fit_pelgrom(sizes):
    gm_over_i = np.array([size.gm_over_i for size in sizes])
    scaled = np.array([size.sigma_rel ** 2 * size.area for size in sizes])

    # relative weights, because the error of a variance estimate scales with the variance
    design = np.column_stack([np.ones_like(scaled), gm_over_i ** 2]) / scaled[:, None]
    solution, _, _, _ = np.linalg.lstsq(design, np.ones_like(scaled), rcond=None)
    residual = np.ones_like(scaled) - design @ solution
    dof = max(len(sizes) - 2, 1)
    covariance = np.linalg.pinv(design.T @ design) * (residual @ residual) / dof
    beta_term, vt_term = solution
    beta_error = math.sqrt(max(covariance[0, 0], 0.0))

    # the beta term is dropped unless it is resolved at two standard errors and carries at
    # least 1 % of the smallest variance. the kit draws mismatch on threshold alone (delvto),
    # so a resolved beta term here stands for the current following a threshold shift more
    # strongly than gm at high overdrive.
    resolved = beta_term > max(2 * beta_error, 0.01 * scaled.min())
    if len(sizes) > 2 and resolved and vt_term > 0:
        return Pelgrom(math.sqrt(beta_term), math.sqrt(vt_term), 2)
    column = (gm_over_i ** 2 / scaled)[:, None]
    (vt_term,), _, _, _ = np.linalg.lstsq(column, np.ones_like(scaled), rcond=None)
    if vt_term <= 0:
        raise ValueError("Pelgrom fit gave a non-positive threshold coefficient")
    return Pelgrom(0.0, math.sqrt(vt_term), 1)


def fit_gm_over_i(sizes):
    # empirical in ln(W/L) and ln(L), with fewer terms when there are few sizes
    terms = max(2, min(4, len(sizes) - 1))
    design = np.array([GmRelation.basis(size.width, size.length, terms) for size in sizes])
    measured = np.array([size.gm_over_i for size in sizes])
    coefficients, _, rank, _ = np.linalg.lstsq(design, measured, rcond=None)
    if rank < terms:
        raise ValueError("the characterised sizes do not span enough W/L and L for the gm/I fit")
    return GmRelation(coefficients)


def fit(path=CHARACTERISATION, corner=None):
    sizes = read_characterisation(path, corner)
    return Model(fit_pelgrom(sizes), fit_gm_over_i(sizes), sizes)


def fit_corners(paths=None, corners=CORNERS):
    paths = CHARACTERISATIONS if paths is None else paths
    models = {}
    for corner in corners:
        path = paths.get(corner)
        if path is None or not Path(path).is_file():
            target = CHARACTERISATIONS.get(corner, CASES / f"pfet_mismatch_{corner}.csv")
            raise ValueError(f"characterisation of corner {corner} not found: "
                             f"{path or 'no file given'} (made by python3 -m padweave.characterise "
                             f"--corner {corner} --out {spice.shown(target)})")
        models[corner] = fit(path, corner)
    return models


@functools.lru_cache(maxsize=1)
def default_model():
    return fit(corner="tt")


@functools.lru_cache(maxsize=1)
def default_models():
    return fit_corners(corners=row_corners())


# corners

def worst_corner(predictions):
    # highest sigma wins, and on a tie the corner listed first is named
    if not predictions:
        raise ValueError("worst corner of an empty set")
    worst = None
    for corner, sigma in predictions.items():
        if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma >= 0):
            raise ValueError(f"corner {corner}: sigma must be finite and not negative, "
                             f"got {sigma!r}")
        if worst is None or sigma > worst[1]:
            worst = (corner, float(sigma))
    return worst


def predictions(candidate, models):
    return {corner: model.sigma(candidate) for corner, model in models.items()}


def row_corners(path=LIMITS, rows=CORNER_ROWS):
    limits = _limits(path)
    named = {row.get("name"): row for row in limits.get("spec", [])}
    corners = []
    for name in rows:
        if name not in named:
            raise ValueError(f"{path}: no {name} row")
        listed = named[name].get("corners")
        if not listed:
            raise ValueError(f"{path}: the {name} row names no corners")
        corners += [corner for corner in listed if corner not in corners]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise ValueError(f"{path}: no characterisation is defined for corner(s) "
                         f"{', '.join(unknown)}")
    return tuple(corner for corner in CORNERS if corner in corners)


# behavioural dac

def peak_magnitude(values, axis=-1):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.shape[axis] == 0:
        raise ValueError("peak of an empty set")
    if not np.all(np.isfinite(values)):
        raise ValueError("peak of a set with non-finite values")
    return np.max(np.abs(values), axis=axis)


def inl_dnl(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim < 1 or levels.shape[-1] < 3:
        raise ValueError("a transfer needs at least 3 levels")
    if not np.all(np.isfinite(levels)):
        raise ValueError("transfer with non-finite levels")
    first, last = levels[..., :1], levels[..., -1:]
    if np.any(last <= first):
        raise ValueError("last level does not lie above the first")
    codes = np.arange(levels.shape[-1])
    lsb = (last - first) / (levels.shape[-1] - 1)
    inl = (levels - first) / lsb - codes
    dnl = np.diff(levels, axis=-1) / lsb - 1
    return inl, dnl


def dac_levels(units):
    units = np.asarray(units, dtype=float)
    if units.shape[-1] != LIVE_UNITS:
        raise ValueError(f"expected {LIVE_UNITS} unit currents, got {units.shape[-1]}")
    msb_split = MSB_SOURCES * MSB_UNITS
    msb = units[..., :msb_split].reshape(units.shape[:-1] + (MSB_SOURCES, MSB_UNITS)).sum(-1)
    edges = np.cumsum((0,) + LSB_UNITS) + msb_split
    lsb = np.stack([units[..., start:stop].sum(-1)
                    for start, stop in zip(edges[:-1], edges[1:])], axis=-1)

    # thermometer part, then binary part, code = 16 m + l
    zeros = np.zeros(msb.shape[:-1] + (1,))
    thermometer = np.concatenate([zeros, np.cumsum(msb, axis=-1)], axis=-1)
    weights = np.array([[(code >> (3 - bit)) & 1 for bit in range(4)] for code in range(16)],
                       dtype=float)
    binary = lsb @ weights.T
    levels = thermometer[..., :, None] + binary[..., None, :]
    return levels.reshape(units.shape[:-1] + (256,))


@functools.lru_cache(maxsize=4)
def _normal_draws(draws, seed):
    values = np.random.default_rng(seed).standard_normal((draws, LIVE_UNITS))
    values.setflags(write=False)
    return values


def monte_carlo(sigma, draws=DRAWS, seed=SEED):
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ValueError(f"unit sigma must be finite and not negative, got {sigma!r}")
    if draws < 10000:
        raise ValueError(f"at least 10000 draws, got {draws}")
    inl, dnl = inl_dnl(dac_levels(1 + sigma * _normal_draws(draws, seed)))
    return peak_magnitude(inl), peak_magnitude(dnl)


def assess(candidate, models=None, draws=DRAWS, seed=SEED):
    models = models or default_models()
    sigmas = predictions(candidate, models)
    corner, predicted = worst_corner(sigmas)
    result = assess_sigma(candidate, predicted, draws, seed)
    return dataclasses.replace(result, corner=corner, corners=sigmas)


def raised(sigma):
    return sigma * (1 + MODEL_ALLOWANCE)


def assess_sigma(candidate, predicted, draws=DRAWS, seed=SEED):
    sigma = raised(predicted)
    inl_peak, dnl_peak = monte_carlo(sigma, draws, seed)
    return Assessment(candidate, predicted, sigma,
                      float(np.percentile(inl_peak, 95)), float(np.mean(inl_peak <= INL_LIMIT)),
                      float(np.percentile(dnl_peak, 95)), float(np.mean(dnl_peak <= DNL_LIMIT)))


def accept(candidate, models=None):
    result = assess(candidate, models)
    if not result.accepted:
        raise UnitRefused(f"unit {candidate.label} um refused: INL yield "
                          f"{result.inl_yield:.4f} is below {YIELD_TARGET} at sigma "
                          f"{100 * result.sigma:.2f} % (predicted {100 * result.predicted:.2f} % "
                          f"at {result.corner}, + {100 * MODEL_ALLOWANCE:.0f} %)")
    return result


def row_pass_probability(sample_yield, passes=ROW_PASSES, samples=ROW_SAMPLES):
    # chance of at least `passes` of `samples` independent samples passing
    if not 0 <= sample_yield <= 1:
        raise ValueError(f"sample yield must lie in [0, 1], got {sample_yield!r}")
    if not 0 <= passes <= samples:
        raise ValueError(f"passes must lie between 0 and {samples}, got {passes}")
    fail = 1 - sample_yield
    return min(1.0, sum(math.comb(samples, count) * sample_yield ** count
                        * fail ** (samples - count) for count in range(passes, samples + 1)))


def grid(widths=GRID_WIDTHS, aspect=ASPECT):
    return [Candidate(width, width / aspect) for width in widths]


def choose_unit(models=None, candidates=None):
    models = models or default_models()
    for candidate in sorted(candidates or grid(), key=lambda item: item.area):
        result = assess(candidate, models)
        if result.refusal is None:
            return result
    raise UnitRefused(f"no candidate meets both the INL yield target and a chance of "
                      f"{DNL_ROW_TARGET} for the DNL row at its worst corner")


# supply budget

def _limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"limits file not found: {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def supply_limit(path=LIMITS):
    limits = _limits(path)
    for row in limits.get("spec", []):
        if row.get("name") == "supply_current":
            if "max" not in row or row.get("unit") != "mA":
                raise ValueError(f"{path}: supply_current row has no max in mA")
            return float(row["max"]) * 1e-3
    raise ValueError(f"{path}: no supply_current row")


def supply_budget(limit):
    live = LIVE_UNITS * UNIT_CURRENT
    total = live + BIAS_ALLOWANCE
    dummies_biased = DUMMY_UNITS * UNIT_CURRENT
    return {"live": live, "bias": BIAS_ALLOWANCE, "dummies": 0.0, "total": total,
            "limit": limit, "margin": limit - total, "dummies_biased": dummies_biased}


# report

def _origin(path):
    first = Path(path).read_text().splitlines()[:1]
    if first and first[0].startswith("# generated by:"):
        return first[0][2:]
    return "origin not recorded"


def table(headers, rows):
    cells = [headers] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def report(paths=None, out=sys.stdout):
    paths = CHARACTERISATIONS if paths is None else paths
    models = fit_corners(paths, row_corners())
    write = functools.partial(print, file=out)

    for corner in models:
        write(f"characterisation at {corner}: {spice.shown(paths[corner])}, {_origin(paths[corner])}")
    write()

    write("Pelgrom fit of pfet_01v8 per corner, (sigma(I)/I)^2 = (A_beta^2 + (gm/I)^2 A_vt^2) "
          "/ (W L), gm/I at 4 uA fitted in x = ln(W/L) and ln(L/um)")
    names = ["", " x", " x^2", " ln(L)"]
    rows = []
    for corner, model in models.items():
        conditions = characterise.CORNERS[corner]
        a_beta = (f"{100 * model.pelgrom.a_beta:.3f}" if model.pelgrom.terms == 2
                  else "not resolved")
        terms = " ".join(f"{value:+.3f}{name}"
                         for value, name in zip(model.relation.coefficients, names))
        rows.append([corner, f"{conditions.supply:g}", f"{conditions.temperature:g}",
                     f"{1e3 * model.pelgrom.a_vt:.3f}", a_beta, terms.lstrip("+")])
    write(table(["corner", "VDD (V)", "T (C)", "A_vt (mV um)", "A_beta (% um)", "gm/I (1/V)"],
                rows))
    write()

    sizes = {}
    for corner, model in models.items():
        for size in model.sizes:
            sizes.setdefault((size.width, size.length), {})[corner] = (size, model)
    rows = []
    for (width, length), entries in sorted(sizes.items(), key=lambda item: (
            item[0][0] * item[0][1], item[0][0])):
        row = [f"{width:g} x {length:g}"]
        for corner in models:
            if corner not in entries:
                row += ["-", "-", "-"]
                continue
            size, model = entries[corner]
            row += [f"{size.gm_over_i:.2f}", f"{100 * size.sigma_rel:.2f} %",
                    f"{100 * model.pelgrom.sigma(size.gm_over_i, size.area):.2f} %"]
        rows.append(row)
    headers = ["W x L (um)"]
    for corner in models:
        headers += [f"gm/I {corner}", f"sigma {corner}", f"fit {corner}"]
    write(f"measured sigma(I)/I of {ROW_SAMPLES} samples per size and the Pelgrom fit")
    write(table(headers, rows))
    write()

    write(f"candidates at W/L = {ASPECT:g}, {DRAWS} draws of the 4 + 4 segmented DAC, seed {SEED}, "
          f"judged at the predicted sigma of the worst corner + {100 * MODEL_ALLOWANCE:.0f} %")
    rows = []
    chosen = None
    for candidate in grid():
        result = assess(candidate, models)
        if result.refusal is None and chosen is None:
            chosen = result
            verdict = "chosen"
        else:
            verdict = f"refused, {result.refusal}" if result.refusal else "passes"
        rows.append([candidate.label, f"{candidate.area:g}"]
                    + [f"{100 * result.corners[corner]:.2f} %" for corner in models]
                    + [result.corner, f"{100 * result.sigma:.2f} %", f"{result.inl_p95:.3f}",
                       f"{result.inl_yield:.4f}", f"{result.inl_row:.4f}",
                       f"{result.dnl_p95:.3f}", f"{result.dnl_yield:.4f}",
                       f"{result.dnl_row:.4f}", verdict])
    write(table(["W x L (um)", "area (um2)"] + [f"predicted {corner}" for corner in models]
                + ["worst", "raised", "INL p95 (LSB)", "P(INL<=1)", "P(inl row)",
                   "DNL p95 (LSB)", "P(DNL<=0.5)", "P(dnl row)", "result"], rows))
    write(f"Yields and rows are taken at the raised sigma of the worst corner. The behavioural "
          f"draws are one seeded set scaled by sigma, so the highest sigma gives the lowest "
          f"yields. A unit needs "
          f"P(INL<=1) of at least {YIELD_TARGET} and P(dnl row) of at least {DNL_ROW_TARGET}. "
          f"P(inl row) is the chance of {ROW_PASSES} of {ROW_SAMPLES} samples passing, "
          f"P(dnl row) of all {ROW_SAMPLES}.")
    write()
    if chosen is None:
        raise UnitRefused(f"no candidate on the grid meets both the INL yield target and a "
                          f"chance of {DNL_ROW_TARGET} for the DNL row at its worst corner")
    spread = ", ".join(f"{corner} {100 * sigma:.2f} %" for corner, sigma in chosen.corners.items())
    write(f"chosen unit: {chosen.candidate.label} um, worst corner {chosen.corner}, sigma_u "
          f"predicted {100 * chosen.predicted:.2f} % ({spread}), raised "
          f"{100 * chosen.sigma:.2f} %, INL p95 {chosen.inl_p95:.3f} LSB, "
          f"P(INL<=1) {chosen.inl_yield:.4f}, P(dnl row) {chosen.dnl_row:.4f}")
    if TILE.is_file():
        candidate, measured, predicted, error = tile_agreement(models["tt"])
        write(f"tile check at tt ({spice.shown(TILE)}, {_origin(TILE)}): unit {candidate.label} um, "
              f"measured {100 * measured:.2f} %, predicted {100 * predicted:.2f} %, "
              f"difference {100 * error:+.1f} % (limit {100 * TILE_AGREEMENT:.0f} %), "
              f"{'agrees' if agrees(predicted, measured) else 'OUTSIDE THE LIMIT'}")
    else:
        write(f"tile check: {spice.shown(TILE)} not present, not run")
    write()

    budget = supply_budget(supply_limit())
    rows = [
        ["live units", f"{LIVE_UNITS} x {UNIT_CURRENT * 1e6:g} uA", f"{budget['live'] * 1e3:.3f}"],
        ["bias", "allowance", f"{budget['bias'] * 1e3:.3f}"],
        ["dummies", f"{DUMMY_UNITS} x 0 A", f"{budget['dummies'] * 1e3:.3f}"],
        ["total", "", f"{budget['total'] * 1e3:.3f}"],
        ["limit", "supply_current", f"{budget['limit'] * 1e3:.3f}"],
        ["margin", "", f"{budget['margin'] * 1e3:.3f}"],
    ]
    write("analog supply current, every dummy off")
    write(table(["item", "basis", "I (mA)"], rows))
    biased = budget["total"] + budget["dummies_biased"]
    write(f"warning: biased like live units, the {DUMMY_UNITS} dummies would add "
          f"{budget['dummies_biased'] * 1e3:.2f} mA ({biased * 1e3:.3f} mA in all, "
          f"{'above' if biased > budget['limit'] else 'within'} the "
          f"{budget['limit'] * 1e3:g} mA limit)")
    return models, chosen
