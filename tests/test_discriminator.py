from pathlib import Path

import pytest

from rinprim.channel import discriminator

ROOT = Path(__file__).resolve().parents[1]
POINTS = [(corner, temp) for corner in ("tt", "ss") for temp in (-20, 27, 85)]
TABLE = "# process  ith_na  step_na\ntt 10.0000 0.0098\nss 9.0000 0.0098\nff 11.0000 0.0098\n"


def spec_folder(tmp_path, dout=None, currents=None, samples=3):
    spec = tmp_path / "spec"
    for corner, temp in POINTS:
        zero, pulse = (dout or {}).get((corner, temp), (1e-8, 3.3))
        run = spec / "pulse" / f"{corner}_temp_{temp}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"peaking_ns = 140\ndout_zero_v = {zero}\ndout_1000_v = {pulse}\n")
    for sample in range(1, samples + 1):
        run = spec / "offset" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        current = (currents or {}).get(sample, 10.0)
        (run / "run.log").write_text(f"threshold_e = 570\nith_na = {current}\n")
    return spec


def limits_file(tmp_path, samples=3):
    text = (ROOT / "tests/cases/channel_points.limits.toml").read_text()
    text += f'\n[[spec]]\nname = "threshold_sigma"\nfigure = "offset.threshold_e"\nmax = 90\nsamples = {samples}\n'
    path = tmp_path / "limits.toml"
    path.write_text(text)
    table = tmp_path / "ith.txt"
    table.write_text(TABLE)
    return ["--limits", str(path), "--table", str(table)]


def check(tmp_path, **kwargs):
    return discriminator.main([str(spec_folder(tmp_path, **kwargs)), *limits_file(tmp_path)])


# DOUT LIMITS
@pytest.mark.parametrize("zero, code", [(0.331, 1), (0.329, 0)])
def test_dout_at_zero_charge_is_low(tmp_path, zero, code):
    assert check(tmp_path, dout={("ss", 85): (zero, 3.3)}) == code


@pytest.mark.parametrize("pulse, code", [(2.969, 1), (2.971, 0)])
def test_dout_at_1000_electrons_is_high(tmp_path, pulse, code):
    assert check(tmp_path, dout={("tt", -20): (1e-8, pulse)}) == code


def test_swapped_dout_fails_at_both_ends(tmp_path, capsys):
    assert check(tmp_path, dout={("tt", 27): (3.3, 1e-8)}) == 1
    err = capsys.readouterr().err
    assert "at zero charge" in err and "at 1000 e-" in err


# ONE ITH
@pytest.mark.parametrize("current, code", [(10.051, 1), (9.949, 1), (10.049, 0), (9.951, 0)])
def test_sample_ith_within_half_a_percent_of_the_table(tmp_path, current, code):
    assert check(tmp_path, currents={2: current}) == code


def test_ith_of_a_single_sample_is_found_in_either_position(tmp_path):
    assert discriminator.ith_faults({"tt_sample_1": 11.0, "tt_sample_2": 10.0}, 10.0) == \
        ["tt_sample_1: ITH 11.0000 nA against 10.0000 nA"]
    assert discriminator.ith_faults({"tt_sample_1": 10.0, "tt_sample_2": 11.0}, 10.0) == \
        ["tt_sample_2: ITH 11.0000 nA against 10.0000 nA"]


# MISSING OR GARBLED INPUT
def test_missing_sample_log_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path, samples=2)
    assert discriminator.main([str(spec), *limits_file(tmp_path, samples=3)]) == 1
    assert "2 sample logs, expected 3" in capsys.readouterr().err


def test_missing_pulse_point_fails(tmp_path):
    spec = spec_folder(tmp_path)
    (spec / "pulse/ss_temp_27/run.log").unlink()
    assert discriminator.main([str(spec), *limits_file(tmp_path)]) == 1


@pytest.mark.parametrize("line", ["dout_1000_v = high", "dout_1000_v = nan", "dout_1000_v 3.3", ""])
def test_garbled_or_missing_dout_fails(tmp_path, line):
    spec = spec_folder(tmp_path)
    log = spec / "pulse/tt_temp_85/run.log"
    log.write_text(f"dout_zero_v = 1e-8\n{line}\n")
    assert discriminator.main([str(spec), *limits_file(tmp_path)]) == 1


def test_figure_printed_twice_fails(tmp_path):
    spec = spec_folder(tmp_path)
    log = spec / "offset/tt_sample_1/run.log"
    log.write_text(log.read_text() + "ith_na = 10.0\n")
    assert discriminator.main([str(spec), *limits_file(tmp_path)]) == 1


def test_missing_run_folder_fails(tmp_path):
    assert discriminator.main([str(tmp_path / "nothing"), *limits_file(tmp_path)]) == 1
