import ast
import math
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"

# plain mode: the hsa mode of the characterisation decks expands the kit's subcircuits faster,
# but a DC sweep through the digital part of dac8 then needs gmin stepping at most codes
SPICEINIT = "set ng_nomodcheck\nset num_threads=1\n"
OPTIONS = ".options itl1=500 itl2=500"


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    supply: float
    temperature: float
    res: str = "nom"
    cap: str = "nom"


CONDITIONS = {
    "tt": Condition("tt", "tt", 1.8, 27),
    "ss": Condition("ss", "ss", 1.62, 125, "high", "high"),
    "ff": Condition("ff", "ff", 1.98, -40, "low", "low"),
    "ss_cold": Condition("ss_cold", "ss", 1.62, -40),
    "ff_hot": Condition("ff_hot", "ff", 1.62, 125),
}
CORNERS = ("tt", "ss", "ff")


def kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(pdk) / os.environ.get("PDK", "sky130A")


def stdcells():
    path = kit() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise RuntimeError(f"standard-cell netlists not found: {path}")
    return path


def model_lines(condition, mismatch=False):
    """The combined models at a process, resistor and capacitor corner, mismatch off unless
    asked for.

    The kit's .lib sections tie the passives to the process, so the sections are written out.
    """
    folder = kit() / "libs.tech" / "combined" / "continuous"
    files = [f"parameters_fet_{condition.process}", f"parameters_res_{condition.res}",
             f"parameters_cap_{condition.cap}", "models_global", "models_fet", "models_diodes",
             "models_resistors", "models_capacitors"]
    paths = [folder / f"{name}.spice" for name in files]
    missing = [path for path in paths if not path.is_file()]
    if missing:
        raise RuntimeError(f"model file not found: {missing[0]}")
    lines = [f".param MC_MM_SWITCH={int(bool(mismatch))} MC_PR_SWITCH=0 corner_factor=1 "
             "process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in paths]
    lines.append(f".temp {condition.temperature:g}")
    return lines


def bench_deck(text, condition, seed=None, standard_cells=False):
    """A deck of make benches with the models, supply and temperature of a condition added.

    A seed draws one mismatch sample. Includes relative to the project's root, as sign-off
    reads them, are made absolute.
    """
    title, _, rest = text.partition("\n")
    if not rest.strip():
        raise ValueError("bench deck has no lines after its title")
    lines = [title, *model_lines(condition, mismatch=seed is not None)]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    if standard_cells:
        lines.append(f".include {stdcells()}")
    lines.append(f".param vdd={condition.supply:g}")
    for line in rest.splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def netlist(cell, folder=NETLISTS):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise RuntimeError(f"netlist not found: {path} (made by make netlist)")
    return path


def run_ngspice(folder, deck_text, output="out.txt", *, spiceinit):
    # every run gets a fresh folder so a stale result can never be read back
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.spice").write_text(deck_text)

    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {folder}")
    bad = [line for line in text.splitlines() if re.search(r"\berror\b|\bfatal\b", line, re.I)]
    if bad:
        raise RuntimeError(f"ngspice reported an error in {folder}: {bad[0].strip()}")

    path = folder / output
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {output} in {folder}")
    return read_columns(path)


def read_columns(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RuntimeError(f"no data rows in {path}")
    header, rows = lines[0], lines[1:]
    table = {name: [] for name in header}
    for row in rows:
        if len(row) != len(header):
            raise RuntimeError(f"ragged row in {path}: {row}")
        for name, field in zip(header, row):
            value = float(field)
            if not math.isfinite(value):
                raise RuntimeError(f"non-finite value in {path}: {row}")
            table[name].append(value)
    return table


def run(folder, deck_text, output="out.txt", spiceinit=SPICEINIT):
    return run_ngspice(folder, deck_text, output, spiceinit=spiceinit)


def subcircuit(text, cell):
    """Port names and the instance lines, as lists of words, of one subcircuit of a netlist.

    Continuation lines are joined and comments dropped. Raises ValueError when the cell is not
    defined.
    """
    match = re.search(rf"^\.subckt {re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {cell}")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports = [word for word in lines[0].split()[2:] if "=" not in word]
    return ports, [line.split() for line in lines[1:-1]]


JUNCTIONS = ("ad", "as", "pd", "ps")


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def devices_without_junctions(text, cell):
    """Names of the MOS devices, in every subcircuit of a netlist, that lack any of the source
    and drain areas and perimeters, so that the models would take those junctions as zero.

    Raises ValueError when the cell is not a subcircuit of the netlist, for example when the
    netlister wrote its top cell flat, or when the netlist holds no MOS device at all.
    """
    if not re.search(rf"^\.subckt {re.escape(cell)}\s", text, re.M | re.I):
        raise ValueError(f"{cell} is not a subcircuit of the netlist (written flat?)")
    missing, devices = [], 0
    for line in _joined(text):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if not any(re.fullmatch(r"sky130_fd_pr__[np]fet\w*", field) for field in fields):
            continue
        devices += 1
        given = {field.split("=", 1)[0].lower() for field in fields if "=" in field}
        if not set(JUNCTIONS) <= given:
            missing.append(fields[0])
    if devices == 0:
        raise ValueError(f"no MOS device in the netlist of {cell}")
    return missing


def device_sizes(cell, folder=NETLISTS, units=1):
    """(model, w, l) of every device of a cell's own subcircuit, with the units parameter set."""
    try:
        _, instances = subcircuit(netlist(cell, folder).read_text(), cell)
    except ValueError as error:
        raise ValueError(f"{error} in its netlist") from None
    devices = []
    for fields in instances:
        if not fields[0].upper().startswith(("XM", "XR")):
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        if model is None or "W" not in params or "L" not in params:
            raise ValueError(f"{cell}: no model, W and L on {' '.join(fields)!r}")
        sizes = [round(_value(params[key], units), 6) for key in ("W", "L")]
        devices.append((model.removeprefix("sky130_fd_pr__"), *sizes))
    if not devices:
        raise ValueError(f"{cell}: no devices")
    return devices


def _value(text, units):
    """A size expression of numbers and units with +, -, * and parentheses."""
    text = text.strip("'{}")
    if not re.fullmatch(r"[0-9.*+()units -]+", text):
        raise ValueError(f"size expression {text!r} is not made of numbers, units, +, - and *")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ValueError(f"size expression {text!r} cannot be read") from None
    return _evaluate(tree.body, units, text)


def _evaluate(node, units, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id == "units":
        return float(units)
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult)):
        left, right = _evaluate(node.left, units, text), _evaluate(node.right, units, text)
        if isinstance(node.op, ast.Add):
            return left + right
        return left - right if isinstance(node.op, ast.Sub) else left * right
    raise ValueError(f"size expression {text!r} holds something other than numbers, units, +, - and *")


def child_cpu():
    """Processor time of the finished child processes, ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
