import pytest

from rinprim.channel.calibrate import CalibrationError, differences, format_table, judge, read_log, read_table

GOOD_LOG = """No. of Data Rows : 1561
top                 =  3.300000e+00 at=  1.001100e-06
below               =  2.240600e-05 at=  1.001100e-06
ith_na = 9.10645
step_na = 0.00976562
range_na = 40
below_v = 2.2406E-05
Note: Simulation executed from .control section
"""
GOOD_TABLE = """# process  ith_na  step_na
tt 10.9229 0.0098
ss 10.0439 0.0098

ff 10.1416 0.0098
"""
STEP = 40 / 4096


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def table(tmp_path, text):
    path = tmp_path / "ith.txt"
    path.write_text(text)
    return path


def calibration(ith=10.0, below=0.001):
    return {"ith_na": ith, "step_na": STEP, "range_na": 40.0, "below_v": below}


# RUN LOGS
def test_read_log(tmp_path):
    assert read_log(log(tmp_path, GOOD_LOG)) == {"ith_na": 9.10645, "step_na": 0.00976562, "range_na": 40.0,
                                                 "below_v": 2.2406e-05}


@pytest.mark.parametrize("old, new", [
    ("ith_na = 9.10645", "ith_na = 9.10.645"),
    ("ith_na = 9.10645", "ith_na = 9.10645 nA"),
    ("step_na = 0.00976562\n", ""),
    ("range_na = 40\n", "range_na = 40\nrange_na = 40\n"),
    ("below_v = 2.2406E-05", "below_v = nan"),
    ("ith_na = 9.10645", "ith_na = inf"),
], ids=["garbled", "trailing", "missing", "twice", "nan", "inf"])
def test_read_log_rejects(tmp_path, old, new):
    assert old in GOOD_LOG
    with pytest.raises(CalibrationError):
        read_log(log(tmp_path, GOOD_LOG.replace(old, new)))


def test_read_log_without_file(tmp_path):
    with pytest.raises(CalibrationError):
        read_log(tmp_path / "run.log")


# JUDGEMENT
@pytest.mark.parametrize("ith", [0.99 * STEP, 40 - 0.99 * STEP])
def test_judge_rejects_an_ith_at_the_end_of_the_range(ith):
    with pytest.raises(CalibrationError):
        judge("tt", calibration(ith=ith))


@pytest.mark.parametrize("ith", [1.01 * STEP, 40 - 1.01 * STEP])
def test_judge_accepts_an_ith_just_inside_the_range(ith):
    assert judge("tt", calibration(ith=ith)) == (ith, STEP)


@pytest.mark.parametrize("below, accepted", [(1.65, False), (1.651, False), (1.649, True)])
def test_judge_needs_no_edge_one_step_below(below, accepted):
    if accepted:
        assert judge("tt", calibration(below=below)) == (10.0, STEP)
    else:
        with pytest.raises(CalibrationError):
            judge("tt", calibration(below=below))


# TABLE
def test_read_table(tmp_path):
    assert read_table(table(tmp_path, GOOD_TABLE)) == {"tt": (10.9229, 0.0098), "ss": (10.0439, 0.0098),
                                                       "ff": (10.1416, 0.0098)}


@pytest.mark.parametrize("old, new", [
    ("ss 10.0439 0.0098\n", ""),
    ("ss 10.0439", "sf 10.0439"),
    ("ss 10.0439 0.0098\n", "ss 10.0439 0.0098\nss 10.0439 0.0098\n"),
    ("ss 10.0439 0.0098", "ss 10.0439"),
    ("ss 10.0439 0.0098", "ss 10.0439 0.0098 0.0098"),
    ("ss 10.0439", "ss 0"),
    ("ss 10.0439 0.0098", "ss 10.0439 -0.0098"),
    ("ss 10.0439", "ss 10.0439u"),
    ("ss 10.0439", "ss nan"),
], ids=["missing", "unknown", "twice", "short", "long", "zero", "negative", "garbled", "nan"])
def test_read_table_rejects(tmp_path, old, new):
    assert old in GOOD_TABLE
    with pytest.raises(CalibrationError):
        read_table(table(tmp_path, GOOD_TABLE.replace(old, new)))


def test_read_table_without_file(tmp_path):
    with pytest.raises(CalibrationError):
        read_table(tmp_path / "ith.txt")


def test_format_table_reads_back(tmp_path):
    results = {"tt": (10.92294, STEP), "ss": (10.04386, STEP), "ff": (10.14163, STEP)}
    assert read_table(table(tmp_path, format_table(results))) == {
        process: (round(ith, 4), round(step, 4)) for process, (ith, step) in results.items()}


# DIFFERENCES
COMMITTED = {"tt": (10.9229, 0.0098), "ss": (10.0439, 0.0098), "ff": (10.1416, 0.0098)}


@pytest.mark.parametrize("shift", [1.01 * 0.0098, -1.01 * 0.0098])
def test_differences_finds_a_shift_past_one_step(shift):
    fresh = {process: (ith, 0.0098) for process, (ith, step) in COMMITTED.items()}
    fresh["ss"] = (10.0439 + shift, 0.0098)
    found = differences(COMMITTED, fresh)
    assert len(found) == 1 and found[0].startswith("ss:")


@pytest.mark.parametrize("shift", [0.99 * 0.0098, -0.99 * 0.0098])
def test_differences_passes_a_shift_within_one_step(shift):
    fresh = {process: (ith + shift, 0.0098) for process, (ith, step) in COMMITTED.items()}
    assert differences(COMMITTED, fresh) == []


def test_differences_in_both_orders():
    high = {process: (ith + 0.02, step) for process, (ith, step) in COMMITTED.items()}
    assert len(differences(COMMITTED, high)) == 3
    assert len(differences(high, COMMITTED)) == 3
