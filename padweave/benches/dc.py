"""Code sources and analysis lines of the DC benches: static, mc and psrr."""

from padweave import segments
from padweave.benches.sine import BITS, HIGH

INDEX = "index"
CODE = "code"
SUPPLY = "vdda"
OUTPUTS = ("outp", "outn")
TEST_NODES = ("testoutp", "testoutn")
TEST_CURRENT = 1e-3
PSRR_CODES = (128, segments.FULL_SCALE)
PSRR_FREQUENCY = 1e6
PAIRS_PER_LINE = 8


def check_codes(codes, bits=BITS):
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to sweep")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"code {code!r} is not an integer")
        if not 0 <= code < 2**bits:
            raise ValueError(f"code {code} is not between 0 and {2**bits - 1}")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ValueError("codes must rise")
    return codes


def code_sources(codes, bits=BITS, data="D{bit}"):
    """Sources that set the data bits to codes[i] while the index source is at i.

    A DC sweep of the index source from 0 to len(codes) - 1 in steps of 1 visits every code.
    """
    return _index_sources(check_codes(codes, bits), bits, data)


def _index_sources(points, bits, data):
    lines = [f"v{INDEX} {INDEX} 0 0"]
    if points == list(range(len(points))):
        lines.append(f"b{CODE} {CODE} 0 v = v({INDEX})")
    else:
        pairs = [f"{index}, {code}" for index, code in enumerate(points)]
        if len(pairs) == 1:
            pairs.append(f"1, {points[0]}")
        lines.append(f"b{CODE} {CODE} 0 v = pwl(v({INDEX}),")
        for start in range(0, len(pairs), PAIRS_PER_LINE):
            lines.append("+ " + ", ".join(pairs[start:start + PAIRS_PER_LINE]) + ",")
        lines[-1] = lines[-1][:-1] + ")"

    # half a code before floor(), so that rounding in v(code) cannot flip a bit
    rounded = f"(v({CODE})+0.5)"
    for bit in reversed(range(bits)):
        node = data.format(bit=bit)
        lines.append(f"bd{bit} {node} 0 v = {HIGH}*(floor({rounded}/{2**bit}) "
                     f"- 2*floor({rounded}/{2**(bit + 1)}))")
    return lines


def _header(name, codes, bits):
    if len(codes) <= 8:
        shown = ", ".join(str(code) for code in codes)
    else:
        shown = f"{len(codes)} from {codes[0]} to {codes[-1]}"
    # With the default gmin of 1e-12 S, points at ff and -40 C fall through to ngspice's
    # transient operating point, which returned a wrong solution at code 0 (I(VDDA) 1.33 mA);
    # 1e-9 S moves the levels by at most 0.004 LSB there. A reltol of 1e-3 or 1e-4 moved the
    # levels of mismatch samples by up to 0.0005 LSB against 1e-5 and saved less than 1 % of
    # the Newton iterations of an mc sample over tt, ss and ff (doc/ci_budget.rst, DC sweep).
    # The default sparse solver, not klu: with junction areas on the devices, klu
    # returned sweep points of mismatch samples at ss whose latch nodes sat up to 0.78 V above
    # VDDD, which left one LSB switch pair half on (doc/benches.rst)
    return [f"* written by python3 -m padweave.benches {name}: {bits}-bit codes {shown}",
            ".options gmin=1e-9 reltol=1e-5"]


def load_sources(count):
    """Test currents into OUTP at index 1 and into OUTN at index count + 1, in a sweep of count
    codes that repeats its first and last code there.

    Each current is the voltage of its own node (1 V per A), so that wrdata can write it.
    """
    (positive, negative), (into_p, into_n) = OUTPUTS, TEST_NODES
    current = f"{TEST_CURRENT:g}"
    return [f"b{into_p} {into_p} 0 v = {current}*(v({INDEX}) > 0.5)*(v({INDEX}) < 1.5)",
            f"b{into_n} {into_n} 0 v = {current}*(v({INDEX}) > {count + 0.5:g})",
            f"g{into_p} 0 {positive} {into_p} 0 1",
            f"g{into_n} 0 {negative} {into_n} 0 1"]


def sweep_bench(name, codes, bits=BITS, data="D{bit}"):
    """Include file of a DC sweep over codes, with CLK held low by the bench.

    The sweep repeats its first code with TEST_CURRENT forced into OUTP and its last code with
    it forced into OUTN, where no source is steered to that output, so each load point
    continues from the same code without the current. NAME_codes.txt holds the code, both
    outputs, the VDDA current and both test currents at every point.
    """
    codes = check_codes(codes, bits)
    if codes[0] != 0 or codes[-1] != 2**bits - 1:
        raise ValueError("the sweep must start at code 0 and end at full scale, where the "
                         "loads are measured")
    count = len(codes)
    points = [codes[0], *codes, codes[-1]]
    columns = [f"v({CODE})", *(f"v({node})" for node in OUTPUTS), f"i({SUPPLY})",
               *(f"v({node})" for node in TEST_NODES)]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"dc v{INDEX} 0 {count + 1} 1",
               f"wrdata {name}_codes.txt {' '.join(columns)}", ".endc"]
    return "\n".join(_header(name, codes, bits) + _index_sources(points, bits, data)
                     + load_sources(count) + control) + "\n"


def static_bench(bits=BITS, data="D{bit}"):
    return sweep_bench("static", list(range(2**bits)), bits, data)


def mc_bench(data="D{bit}"):
    return sweep_bench("mc", segments.mc_codes(), segments.BITS, data)


def psrr_bench(codes=PSRR_CODES, frequency=PSRR_FREQUENCY, bits=BITS, data="D{bit}"):
    """Include file of the PSRR bench: a unit AC source on VDDA, and the differential output
    at one frequency for each code, printed as 20 log10 of input over output."""
    codes = check_codes(codes, bits)
    if len(codes) != len(PSRR_CODES):
        raise ValueError(f"the psrr bench takes {len(PSRR_CODES)} codes")
    if not frequency > 0:
        raise ValueError(f"frequency {frequency!r} is not positive")
    names = ("psrr_db", "psrr_fs_db")
    positive, negative = OUTPUTS
    control = [".control", f"alter @{SUPPLY}[acmag] = 1"]
    for index, name in enumerate(names):
        control += [f"alter v{INDEX} dc={index}",
                    f"ac lin 1 {frequency:g} {frequency:g}",
                    f"let {name} = -db(v({positive}) - v({negative}))",
                    f"print {name}"]
    control.append(".endc")
    return "\n".join(_header("psrr", codes, bits) + code_sources(codes, bits, data)
                     + control) + "\n"


BENCHES = {"static": static_bench, "mc": mc_bench, "psrr": psrr_bench}
