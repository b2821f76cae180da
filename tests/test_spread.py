import numpy as np
import pytest

from padweave import segments, spread

UNITS = np.array([segments.UNITS[name] for name in segments.SOURCES], dtype=float)


def write_sample(folder, currents, extra=""):
    folder.mkdir(parents=True)
    lines = ["inl_pass = 1", "msb_sigma_pct = 0.4"]
    lines += [f"i_{name}_ua = {value:.6f}" for name, value in zip(segments.SOURCES, currents)]
    (folder / "post.log").write_text("\n".join(lines) + "\n" + extra)


def write_run(root, corner, rows):
    for index, currents in enumerate(rows, start=1):
        write_sample(root / "spec" / "mc" / f"{corner}_sample_{index}", currents)
    return root


def test_sample_reads_every_source_in_order(tmp_path):
    write_sample(tmp_path / "s", 4 * UNITS)
    assert spread.read_sample(tmp_path / "s" / "post.log") == pytest.approx(list(4 * UNITS))


@pytest.mark.parametrize("extra, message", [("junk\n", "unread line"),
                                            ("i_m1_ua = 6x\n", "not a number"),
                                            ("i_m1_ua = nan\n", "not finite")])
def test_garbled_sample_is_refused(tmp_path, extra, message):
    write_sample(tmp_path / "s", 4 * UNITS, extra)
    with pytest.raises(ValueError, match=message):
        spread.read_sample(tmp_path / "s" / "post.log")


def test_sample_without_a_source_is_refused(tmp_path):
    write_sample(tmp_path / "s", 4 * UNITS)
    path = tmp_path / "s" / "post.log"
    path.write_text(path.read_text().replace("i_l0_ua", "i_lx_ua"))
    with pytest.raises(ValueError, match="no current of l0"):
        spread.read_sample(path)


def test_missing_sample_is_refused(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        spread.read_sample(tmp_path / "post.log")


def test_run_needs_two_samples(tmp_path):
    write_run(tmp_path, "tt", [4 * UNITS])
    with pytest.raises(ValueError, match="1 samples at tt"):
        spread.read_run(tmp_path, "tt")


def test_run_keeps_the_sample_order(tmp_path):
    rows = [4 * UNITS * (1 + 0.001 * index) for index in range(12)]
    write_run(tmp_path, "ss", rows)
    assert spread.read_run(tmp_path, "ss")[:, 0] == pytest.approx([row[0] for row in rows])


def test_normalised_takes_out_a_shift_of_every_source():
    currents = np.array([4 * UNITS, 4.2 * UNITS])
    assert spread.normalised(currents) == pytest.approx(np.ones((2, 19)))


def test_relative_sigma_by_hand():
    values = np.array([[1.0, 10.0], [3.0, 10.0]])
    assert spread.relative_sigma(values) == pytest.approx([np.sqrt(2) / 2, 0.0])


def test_predicted_msb_by_hand():
    assert spread.predicted(0.016)[0] == pytest.approx(0.016 * np.sqrt(1 / 16 - 1 / 255))
    assert spread.predicted(0.016)[-1] == pytest.approx(0.016 * np.sqrt(1 - 1 / 255))


def test_prediction_against_drawn_units():
    # every source a sum of its own units, each with 2 % of spread, and a common shift
    rng = np.random.default_rng(5)
    draws = 4000
    currents = np.column_stack([
        4 * (1 + 0.02 * rng.standard_normal((draws, int(units)))).sum(axis=1)
        for units in UNITS]) * (1 + 0.01 * rng.standard_normal((draws, 1)))
    measured = spread.relative_sigma(spread.normalised(currents))
    assert measured == pytest.approx(spread.predicted(0.02), rel=0.06)
    assert spread.pooled(measured) == pytest.approx(spread.pooled(spread.predicted(0.02)),
                                                    rel=0.02)


def test_bands_of_40_samples_by_hand():
    # chi-square of 39 degrees of freedom: 23.654 and 58.120 at 2.5 % and 97.5 %
    low, high = spread.sigma_band(40)
    assert low == pytest.approx(np.sqrt(23.654 / 39), rel=1e-3)
    assert high == pytest.approx(np.sqrt(58.120 / 39), rel=1e-3)
    ratio_low, ratio_high = spread.ratio_band(40, 40)
    assert ratio_low == pytest.approx(1 / ratio_high, rel=1e-6)
    assert spread.sigma_band(40, 15)[1] < high


def test_command_refuses_a_missing_run(tmp_path, capsys):
    assert spread.main([str(tmp_path), "--corners", "tt"]) == 1
    assert "0 samples at tt" in capsys.readouterr().err
