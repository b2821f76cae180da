import re

import numpy as np
import pytest

from padweave import post, segments

UNIT = 4e-6
LOAD = 400.0


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def bench_files(folder, bench, codes, scale=None):
    scale = scale or {}
    currents = {name: segments.UNITS[name] * UNIT * scale.get(name, 1.0)
                for name in segments.SOURCES}
    total = sum(currents.values())
    steered = np.array([sum(currents[name] for name in segments.sources_on(code))
                        for code in codes])
    columns = {"v-sweep": np.arange(len(codes)), "v(code)": codes,
               "v(outp)": LOAD * steered, "v(outn)": LOAD * (total - steered)}
    if bench == "static":
        columns["i(vdda)"] = np.full(len(codes), -1.07e-3)
    write(folder / f"{bench}_codes.txt", columns)
    for node in ("outp", "outn"):
        write(folder / f"{bench}_load_{node}.txt",
              {"i-sweep": [0, 1e-3], f"v({node})": [1e-8, 1e-8 + LOAD * 1e-3]})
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


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short", "load missing",
                                    "load garbled", "negative load"])
def test_bad_output_exits_with_a_message(tmp_path, monkeypatch, capsys, bench, damage):
    folder = bench_files(tmp_path, bench, BENCHES[bench])
    codes = folder / f"{bench}_codes.txt"
    load = folder / f"{bench}_load_outn.txt"
    if damage == "missing":
        codes.unlink()
    elif damage == "empty":
        codes.write_text("")
    elif damage == "garbled":
        codes.write_text(codes.read_text().replace("e-01", "e-0x", 1))
    elif damage == "short":
        lines = codes.read_text().splitlines()
        codes.write_text("\n".join(lines[:-3]) + "\n")
    elif damage == "load missing":
        load.unlink()
    elif damage == "load garbled":
        load.write_text("i-sweep v(outn)\n0 1e-8\n")
    else:
        write(load, {"i-sweep": [0, 1e-3], "v(outn)": [0.4, 0.0]})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main([bench]) == 1
    captured = capsys.readouterr()
    assert f"post {bench}:" in captured.err
    assert "_ua =" not in captured.out


def test_static_refuses_an_inverted_transfer(tmp_path, monkeypatch, capsys):
    folder = bench_files(tmp_path, "static", BENCHES["static"])
    path = folder / "static_codes.txt"
    text = path.read_text().splitlines()
    header = text[0].split()
    rows = [line.split() for line in text[1:]]
    p, n = header.index("v(outp)"), header.index("v(outn)")
    for row in rows:
        row[p], row[n] = row[n], row[p]
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["static"]) == 1
    assert "gain -3.2 mV per code" in capsys.readouterr().err
