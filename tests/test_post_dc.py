import re
from pathlib import Path

import numpy as np
import pytest

from padweave import linearity, post, segments

UNIT = 4e-6
LOAD = 400.0
TEST = 1e-3


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def bench_files(folder, bench, codes, scale=None):
    """NAME_codes.txt as the DC benches write it: every code, with the first code repeated
    with the test current into OUTP and the last code with the test current into OUTN."""
    scale = scale or {}
    currents = {name: segments.UNITS[name] * UNIT * scale.get(name, 1.0)
                for name in segments.SOURCES}
    total = sum(currents.values())
    points = [codes[0], *codes, codes[-1]]
    steered = np.array([sum(currents[name] for name in segments.sources_on(code))
                        for code in points])
    into_p = np.zeros(len(points))
    into_n = np.zeros(len(points))
    into_p[1] = into_n[-1] = TEST
    columns = {"v-sweep": np.arange(len(points)), "v(code)": points,
               "v(outp)": LOAD * (steered + into_p), "v(outn)": LOAD * (total - steered + into_n)}
    if bench == "static":
        columns["i(vdda)"] = np.full(len(points), -1.07e-3)
    columns |= {"v(testoutp)": into_p, "v(testoutn)": into_n}
    write(folder / f"{bench}_codes.txt", columns)
    return folder


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


BENCHES = {"static": list(range(256)), "mc": segments.mc_codes()}


def test_static_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_files(tmp_path, "static", BENCHES["static"],
                                                      {"m7": 0.9})))
    assert post.main(["static"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["dnl_peak_code"] == 112
    assert figures["dnl_peak_lsb"] == pytest.approx(1 + 0.6 * 255 / 253.4, rel=1e-5)
    assert figures["ivdda_ma"] == pytest.approx(1.07)
    assert figures["load_p_ohm"] == pytest.approx(LOAD)
    assert figures["i_m7_ua"] == pytest.approx(57.6, rel=1e-5)
    assert figures["inl_model_error_lsb"] == pytest.approx(0, abs=1e-5)


def test_static_prints_the_code_mapping(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_files(tmp_path, "static", BENCHES["static"])))
    assert post.main(["static"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["mapping_error_units"] == pytest.approx(0, abs=1e-6)


def test_static_mapping_finds_a_row_line_swap(tmp_path, monkeypatch, capsys):
    # the swap of X1 and X2 turns one MSB source too many on from code 80 to 95
    folder = bench_files(tmp_path, "static", BENCHES["static"])
    path = folder / "static_codes.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    extra = np.where((rows[:, header.index("v(code)")] >= 80)
                     & (rows[:, header.index("v(code)")] < 96), 16 * UNIT * LOAD, 0.0)
    rows[:, header.index("v(outp)")] += extra
    rows[:, header.index("v(outn)")] -= extra
    write(path, {name: rows[:, column] for column, name in enumerate(header)})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["static"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["mapping_error_units"] == pytest.approx(16, rel=1e-6)
    assert 80 <= figures["mapping_worst_code"] < 96


def test_mc_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_files(tmp_path, "mc", BENCHES["mc"],
                                                      {"m2": 1.1})))
    assert post.main(["mc"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["inl_pass"] == 0 and figures["dnl_pass"] == 0
    assert figures["i_m2_ua"] == pytest.approx(70.4, rel=1e-5)
    assert figures["out_255_ua"] == pytest.approx(1020 + 6.4, rel=1e-5)
    assert len([name for name in figures if name.startswith("out_")]) == 35


def rows(path):
    lines = path.read_text().splitlines()
    return lines[0], lines[1:]


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short", "no load row",
                                    "no test column", "two load rows", "negative load"])
def test_bad_output_exits_with_a_message(tmp_path, monkeypatch, capsys, bench, damage):
    folder = bench_files(tmp_path, bench, BENCHES[bench])
    codes = folder / f"{bench}_codes.txt"
    header, body = rows(codes)
    if damage == "missing":
        codes.unlink()
    elif damage == "empty":
        codes.write_text("")
    elif damage == "garbled":
        codes.write_text(codes.read_text().replace("e-01", "e-0x", 1))
    elif damage == "short":
        codes.write_text("\n".join([header] + body[:-3]) + "\n")
    elif damage == "no load row":
        codes.write_text("\n".join([header] + body[:-1]) + "\n")
    elif damage == "no test column":
        # the files of the benches before the loads moved into the sweep
        cut = [" ".join(line.split()[:-2]) for line in [header, body[0]] + body[2:-1]]
        codes.write_text("\n".join(cut) + "\n")
    elif damage == "two load rows":
        codes.write_text("\n".join([header, body[1]] + body) + "\n")
    else:
        last = body[-1].split()
        last[header.split().index("v(outn)")] = "0"
        codes.write_text("\n".join([header] + body[:-1] + [" ".join(last)]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main([bench]) == 1
    captured = capsys.readouterr()
    assert f"post {bench}:" in captured.err
    assert "_ua =" not in captured.out


def test_static_refuses_an_inverted_transfer(tmp_path, monkeypatch, capsys):
    folder = bench_files(tmp_path, "static", BENCHES["static"])
    path = folder / "static_codes.txt"
    header, body = rows(path)
    # outputs swapped together with their test currents, so that both loads stay positive
    names = {"v(outp)": "v(outn)", "v(outn)": "v(outp)", "v(testoutp)": "v(testoutn)",
             "v(testoutn)": "v(testoutp)"}
    header = " ".join(names.get(name, name) for name in header.split())
    path.write_text("\n".join([header] + body) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["static"]) == 1
    assert "gain -3.2 mV per code" in capsys.readouterr().err


# a table that ngspice wrote: mc at tt, seed 1

CASE = Path(__file__).parent / "cases" / "mc_codes_tt_seed1.txt"


def test_mc_reads_an_ngspice_table(tmp_path):
    # against the same sample with the loads measured by two separate sweeps after the codes
    (tmp_path / "mc_codes.txt").write_text(CASE.read_text())
    figures, _ = post.mc(tmp_path)
    assert figures["load_p_ohm"] == pytest.approx(397.7418, abs=1e-4)
    assert figures["load_n_ohm"] == pytest.approx(397.8066, abs=1e-4)
    assert figures["inl_peak_lsb"] == pytest.approx(0.169834, abs=1e-6)
    assert figures["out_255_ua"] == pytest.approx(1015.1970, abs=1e-4)


def test_mc_inl_of_a_simulated_code_by_hand(tmp_path):
    # levels v(outp) - v(outn) of the table, in V:
    #   code 0     1.3602778892e-05 - 4.0386594891e-01 = -0.403852346131
    #   code 127   2.0115611510e-01 - 2.0271279323e-01 = -0.001556678130
    #   code 255   4.0379960534e-01 - 1.3604994625e-05 = +0.403786000345
    # LSB = (0.403786000345 + 0.403852346131) / 255 = 3.16720920187e-3 V
    # INL(127) = (-0.001556678130 + 0.403852346131) / 3.16720920187e-3 - 127
    #          = 127.018975495 - 127 = 0.018975 LSB, against 0.018585 predicted from the sources
    (tmp_path / "mc_codes.txt").write_text(CASE.read_text())
    table, _ = post.sweep(tmp_path, "mc", ["v(code)", "v(outp)", "v(outn)"])
    levels = linearity.levels_by_code(table["v(code)"], table["v(outp)"] - table["v(outn)"],
                                      segments.mc_codes())
    predicted = segments.predict(segments.weights(levels), levels[0])
    judged = linearity.judged_inl_dnl(levels, predicted)
    assert judged.inl[127] == pytest.approx(0.018975, abs=1e-6)


def test_mc_fails_a_carry_step_that_only_the_simulation_sees(tmp_path, monkeypatch, capsys):
    # the level at 127 lowered by 0.6 LSB: the step to 128 is 1.6 LSB, the prediction ideal
    folder = bench_files(tmp_path, "mc", BENCHES["mc"])
    path = folder / "mc_codes.txt"
    header, body = rows(path)
    row = 1 + BENCHES["mc"].index(127)
    values = body[row].split()
    column = header.split().index("v(outp)")
    values[column] = f"{float(values[column]) - 0.6 * 2 * LOAD * UNIT:.10e}"
    body[row] = " ".join(values)
    path.write_text("\n".join([header] + body) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["mc"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["dnl_pass"] == 0 and figures["inl_pass"] == 1
    assert figures["dnl_peak_lsb"] == pytest.approx(0.6, rel=1e-6)


def test_mc_refuses_a_short_ngspice_table(tmp_path, monkeypatch, capsys):
    lines = CASE.read_text().splitlines()
    (tmp_path / "mc_codes.txt").write_text("\n".join(lines[:-1]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["mc"]) == 1
    assert "0 rows force a test current into output 1" in capsys.readouterr().err
