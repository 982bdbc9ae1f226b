import pytest
import yaml

from rinprim.cells import params

GOOD = """\
- cell: small
  device: nfet
  w: 0.42
  l: 0.5
- cell: wide
  device: pfet
  w: 10
  l: 4
  nf: 8
  dummies: true
"""


def write(tmp_path, text, name="devices.yaml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def problem(tmp_path, text, name="devices.yaml"):
    with pytest.raises(params.ParamError) as caught:
        params.load(write(tmp_path, text, name))
    return str(caught.value)


def test_good_sets_with_defaults(tmp_path):
    small, wide = params.load(write(tmp_path, GOOD))
    assert (small["w"], small["l"], small["nf"], small["dummies"]) == (420, 500, 1, False)
    assert (wide["w"], wide["l"], wide["nf"], wide["dummies"]) == (10000, 4000, 8, True)


def test_width_at_and_just_below_the_rule(tmp_path):
    params.load(write(tmp_path, GOOD))
    message = problem(tmp_path, GOOD.replace("w: 0.42", "w: 0.415"))
    assert "devices.yaml: cell small: key w:" in message and "(diff/tap.2)" in message


def test_length_just_below_the_rule(tmp_path):
    message = problem(tmp_path, GOOD.replace("l: 0.5", "l: 0.495"))
    assert "cell small: key l:" in message and "(poly.1b)" in message


def test_off_grid(tmp_path):
    message = problem(tmp_path, GOOD.replace("w: 10", "w: 10.0025"))
    assert "cell wide: key w:" in message and "grid (x.1b)" in message


def test_unknown_key(tmp_path):
    message = problem(tmp_path, GOOD.replace("  nf: 8", "  fingers: 8"))
    assert "cell wide: key fingers: unknown key" in message


def test_missing_key(tmp_path):
    message = problem(tmp_path, GOOD.replace("  l: 0.5\n", ""))
    assert "cell small: key l: missing" in message


@pytest.mark.parametrize("key, value", [("nf", 0), ("nf", 1.5), ("dummies", "yes"),
                                        ("device", "nokit_fet"), ("w", "ten")])
def test_bad_values(tmp_path, key, value):
    entry = {"cell": "bad", "device": "nfet", "w": 1, "l": 1, key: value}
    message = problem(tmp_path, GOOD + yaml.safe_dump([entry]))
    assert f"cell bad: key {key}:" in message


def test_garbled_yaml(tmp_path):
    message = problem(tmp_path, "- cell: a\n  w: [1, 2\n")
    assert "devices.yaml" in message and "not valid YAML" in message


def test_not_a_list(tmp_path):
    assert "list of parameter sets" in problem(tmp_path, "cell: a\n")


def test_duplicate_cell(tmp_path):
    assert "used twice" in problem(tmp_path, GOOD.replace("cell: wide", "cell: small"))


def test_unknown_family(tmp_path):
    assert "no primitive family 'nokit'" in problem(tmp_path, GOOD, "nokit.yaml")


def test_missing_file(tmp_path):
    with pytest.raises(params.ParamError, match="cannot be read"):
        params.load(tmp_path / "devices.yaml")


# PAIRS AND MIRRORS
PAIR = {"cell": "p", "device": "nfet", "pattern": "interdigitated", "w": 1, "l": 1, "fingers": 2}
MIRROR = {"cell": "m", "device": "pfet", "w": 1, "l": 2, "ratios": [1, 2]}
FINGERED = {"cell": "m", "device": "nfet", "w": 2, "l": 2, "reference": 10, "outputs": [4, 2]}


def test_pair_and_mirror_defaults(tmp_path):
    pair, = params.load(write(tmp_path, yaml.safe_dump([PAIR]), "pairs.yaml"))
    assert (pair["fingers"], pair["pattern"]) == (2, "interdigitated")
    mirror, = params.load(write(tmp_path, yaml.safe_dump([MIRROR]), "mirrors.yaml"))
    assert (mirror["reference"], mirror["ratios"], mirror["outputs"]) == (None, (1, 2), None)
    mirror, = params.load(write(tmp_path, yaml.safe_dump([dict(FINGERED)]), "mirrors.yaml"))
    assert (mirror["reference"], mirror["ratios"], mirror["outputs"]) == (10, None, (4, 2))


@pytest.mark.parametrize("key, value, words", [
    ("fingers", 3, "not an even number"),
    ("fingers", 0, "not an even number"),
    ("fingers", "four", "not a whole number"),
    ("pattern", "nokit_centroid", "not one of"),
])
def test_bad_pair_values(tmp_path, key, value, words):
    message = problem(tmp_path, yaml.safe_dump([dict(PAIR, **{key: value})]), "pairs.yaml")
    assert f"cell p: key {key}:" in message and words in message


@pytest.mark.parametrize("value, words", [
    ([], "not a list"),
    (2, "not a list"),
    ([1, 0], "ratio 0"),
    ([1, 1.5], "ratio 1.5"),
    ([True], "ratio True"),
    ([1] * 8, "8 outputs, at most 7"),
])
def test_bad_ratios(tmp_path, value, words):
    message = problem(tmp_path, yaml.safe_dump([dict(MIRROR, ratios=value)]), "mirrors.yaml")
    assert "cell m: key ratios:" in message and words in message


def test_missing_ratios(tmp_path):
    entry = {key: value for key, value in MIRROR.items() if key != "ratios"}
    assert "cell m: key ratios: missing" in problem(tmp_path, yaml.safe_dump([entry]), "mirrors.yaml")


@pytest.mark.parametrize("value, words", [
    ([], "not a list"),
    ([4, 0], "finger count 0"),
    ([4, 2.5], "finger count 2.5"),
    ([False], "finger count False"),
    ([1] * 8, "8 outputs, at most 7"),
])
def test_bad_outputs(tmp_path, value, words):
    message = problem(tmp_path, yaml.safe_dump([dict(FINGERED, outputs=value)]), "mirrors.yaml")
    assert "cell m: key outputs:" in message and words in message


def test_outputs_need_their_reference(tmp_path):
    entry = {key: value for key, value in FINGERED.items() if key != "reference"}
    assert "cell m: key reference: missing" in problem(tmp_path, yaml.safe_dump([entry]), "mirrors.yaml")


def test_one_form_of_mirror(tmp_path):
    entry = dict(FINGERED, ratios=[1, 2])
    assert "cell m: key outputs: give ratios or outputs, not both" in problem(tmp_path, yaml.safe_dump([entry]),
                                                                               "mirrors.yaml")
