import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
import yaml

from rinprim.channel import characterise
from rinprim.channel.characterise import ROOT, CharacteriseError

DATA = ROOT / characterise.TABLES
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KIT_FLICKER_EXPONENT = {"nfet": 0.89, "pfet": 0.88}    # ef of every bin of the two model cards


@pytest.fixture(scope="module")
def inputs():
    design = characterise.read_design(ROOT / characterise.DESIGN)
    corners, temps = characterise.read_limits(ROOT / characterise.LIMITS)
    return design, {corner["name"]: corner for corner in corners}, temps


@pytest.fixture(scope="module")
def tables():
    return characterise.load(DATA)


def pick(rows, **match):
    found = [row for row in rows if all(row[key] == value for key, value in match.items())]
    assert len(found) == 1, match
    return found[0]


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def echoed(text):
    return {key: float(value) for key, value in re.findall(r"^@hand (\S+) (\S+)$", text, re.M)}


def simulate(folder, corner, body, control):
    header = characterise.header(corner, characterise.models_folder())
    deck = "\n".join(["* hand check"] + header + body + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])
    (folder / "hand.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    return echoed(run.stdout)


# SWEEP AND DECK
def test_series_keeps_ends_only_on_the_series():
    assert characterise.series(20e-9, 5e-6) == [2e-8, 5e-8, 1e-7, 2e-7, 5e-7, 1e-6, 2e-6, 5e-6]
    assert characterise.series(1.5e-9, 4.9e-9) == [2e-9]
    assert characterise.series(1e-14, 1e-9)[0] == 1e-14 and len(characterise.series(1e-14, 1e-9)) == 16


@pytest.mark.parametrize("name, files", [
    ("tt", ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom"]),
    ("ss", ["parameters_fet_ss", "parameters_res_high", "parameters_cap_high"]),
    ("ff", ["parameters_fet_ff", "parameters_res_low", "parameters_cap_low"]),
])
def test_deck_of_a_corner(inputs, name, files):
    design, corners, temps = inputs
    text, _ = characterise.deck(corners[name], temps, design, characterise.models_folder())
    includes = re.findall(r"^\.include (\S+)$", text, re.M)
    assert [Path(path).stem for path in includes] == files + ["models_global", "models_fet", "models_capacitors"]
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert "sky130.lib.spice" not in text

    limits = tomllib.loads((ROOT / characterise.LIMITS).read_text())
    binding = sorted({temp for spec in limits["spec"] if not spec.get("stretch") for temp in spec.get("at", {}).get("temp", [])})
    assert binding == [-20, 27, 85]
    assert re.findall(r"^option temp=(\S+)$", text, re.M) == [str(temp) for temp in binding]
    assert text.split(".control\n")[1].startswith("set num_threads=1\n")
    assert "foreach" not in text and "while" not in text

    listed = yaml.safe_load((ROOT / characterise.DESIGN).read_text())
    swept = [device for device, values in listed["devices"].items() if "bias" in values and "sweep" in values]
    assert len(swept) == 7
    for device in swept:
        assert re.search(rf"^X{device} ", text, re.M), device
    assert not re.search(r"^Xcomparator ", text, re.M)
    for capacitor, values in listed["capacitors"].items():
        assert f"X{capacitor}_mim {capacitor}_top 0 sky130_fd_pr__cap_mim_m3_1 w={values['w']:g} l={values['l']:g}" in text


# PARSER
@pytest.fixture(scope="module")
def keys(inputs):
    design, corners, temps = inputs
    return characterise.deck(corners["tt"], temps, design, characterise.models_folder())[1]


def test_parser_reads_every_echoed_value(keys):
    log = "\n".join(f"{characterise.TAG} {key} 1.5E-09" for key in keys)
    assert characterise.parse(log, keys) == {key: 1.5e-9 for key in keys}


def test_parser_fails_on_a_missing_value(keys):
    missing = keys[len(keys) // 2]
    log = "\n".join(f"{characterise.TAG} {key} 1" for key in keys if key != missing)
    with pytest.raises(CharacteriseError, match=re.escape(missing)):
        characterise.parse(log, keys)


@pytest.mark.parametrize("line, problem", [
    ("{tag} {key} ", "unparsed"),
    ("{tag} {key} $&q12", "not a number"),
    ("Error: no such vector", "no such vector"),
    ("noise simulation(s) aborted", "aborted"),
])
def test_parser_fails_on_an_empty_value_or_an_error(keys, line, problem):
    log = "\n".join(f"{characterise.TAG} {key} 1" for key in keys[1:])
    log += "\n" + line.format(tag=characterise.TAG, key=keys[0])
    with pytest.raises(CharacteriseError, match=re.escape(problem)):
        characterise.parse(log, keys)


@pytest.mark.parametrize("error, fails", [(1.1e-3, True), (-1.1e-3, True), (0.9e-3, False), (-0.9e-3, False)])
def test_servo_current_just_past_its_tolerance(inputs, error, fails):
    _, corners, _ = inputs
    design = {"supply": 3.3, "capacitors": [],
              "devices": [{"name": "m1", "device": "nfet", "bias": "diode", "currents": [1e-9], "w": 1.0, "l": 1.0}]}
    _, keys = characterise.deck(corners["tt"], [27], design, characterise.models_folder())
    values = dict.fromkeys(keys, 1e-15)
    values.update({"27.m1.0.forced": 1e-9 * (1 + error), "27.m1.0.white": 1e-26,
                   "27.m1.0.flicker.0": 1e-22, "27.m1.0.flicker.2": 1e-24})
    if fails:
        with pytest.raises(CharacteriseError, match="m1 at 1e-09 A: drain current is"):
            characterise.rows_of("tt", [27], design, values)
    else:
        assert len(characterise.rows_of("tt", [27], design, values)[0]) == 1


@pytest.mark.parametrize("change, problem", [
    (lambda design: design["devices"]["feedback"].update(bias="mirror"), "bias 'mirror'"),
    (lambda design: design["devices"]["follower"].update(device="nfet"), "a follower must be a pfet"),
    (lambda design: design["devices"]["mrfs"].update(sweep=[1e-11]), "sweep must be"),
    (lambda design: design["devices"]["mrfs"].update(excursions=[0.01, 0.1]), "the voltages must rise from 0"),
    (lambda design: design["devices"]["mrfs"].update(excursions=[0, 0.1, 0.1]), "the voltages must rise from 0"),
    (lambda design: design["devices"]["mrfs"].update(excursions=[0]), "at least two voltages"),
    (lambda design: design["devices"]["preamp_load"].pop("drain"), "preamp_load: drain: None"),
    (lambda design: design["capacitors"]["cf"].update(w="wide"), "cf: w: 'wide'"),
])
def test_design_with_a_bad_entry_fails(tmp_path, change, problem):
    design = yaml.safe_load((ROOT / characterise.DESIGN).read_text())
    change(design)
    (tmp_path / "design.yaml").write_text(yaml.safe_dump(design))
    with pytest.raises(CharacteriseError, match=re.escape(problem)):
        characterise.read_design(tmp_path / "design.yaml")


def test_limits_without_binding_temperatures_fail(tmp_path):
    text = (ROOT / characterise.LIMITS).read_text()
    (tmp_path / "limits.toml").write_text(re.sub(r"^at = .*$", "", text.split("# STRETCH ROWS")[0], flags=re.M))
    with pytest.raises(CharacteriseError, match="no binding row gives temperatures"):
        characterise.read_limits(tmp_path / "limits.toml")


def test_flicker_below_the_white_level_fails():
    assert characterise.noise_figures(1e-26, 1e-22, 1e-24, "here")[2] == pytest.approx(1.0)
    with pytest.raises(CharacteriseError, match="no flicker part"):
        characterise.noise_figures(1e-26, 1e-22, 0.0, "here")


# READER AND CHECK
@pytest.fixture
def folder(tmp_path):
    copy = tmp_path / "device_data"
    shutil.copytree(DATA, copy)
    return copy


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def test_reader_gives_floats_and_names(folder):
    tables = characterise.load(folder)
    row = tables["transistors"][0]
    assert isinstance(row["gm_s"], float) and isinstance(row["name"], str)
    assert set(tables) == {"transistors", "junctions", "capacitors", "mismatch", "excursions"}


def test_reader_fails_on_a_missing_file(folder):
    (folder / "junctions.csv").unlink()
    with pytest.raises(CharacteriseError, match=r"junctions\.csv: missing"):
        characterise.load(folder)


def test_reader_fails_on_a_garbled_number(folder):
    def garble(lines):
        fields = lines[3].split(",")
        fields[lines[1].split(",").index("id_a")] = "5e-0x8"
        return lines[:3] + [",".join(fields)] + lines[4:]

    rewrite(folder / "transistors.csv", garble)
    with pytest.raises(CharacteriseError, match=r"transistors\.csv:4: column id_a: '5e-0x8' is not a number"):
        characterise.load(folder)


def test_reader_fails_on_a_missing_column(folder):
    def drop(lines):
        index = lines[1].split(",").index("gm_s")
        return lines[:1] + [",".join(field for number, field in enumerate(line.split(",")) if number != index)
                            for line in lines[1:]]

    rewrite(folder / "transistors.csv", drop)
    with pytest.raises(CharacteriseError, match=r"transistors\.csv:2: column gm_s is missing"):
        characterise.load(folder)


def test_reader_fails_without_the_generated_line(folder):
    rewrite(folder / "capacitors.csv", lambda lines: lines[1:])
    with pytest.raises(CharacteriseError, match=r"capacitors\.csv:1: the generated line is missing"):
        characterise.load(folder)


@pytest.mark.parametrize("factor", [1 + 1.5e-6, 1 - 1.5e-6])
def test_check_finds_a_value_just_past_its_tolerance(tables, factor):
    changed = {table: [dict(row) for row in rows] for table, rows in tables.items()}
    changed["junctions"][4]["perimeter_f_um"] *= factor
    assert characterise.compare(tables, changed, "data") == (
        f"data/junctions.csv:7: column perimeter_f_um is {changed['junctions'][4]['perimeter_f_um']}, "
        f"a fresh run gives {tables['junctions'][4]['perimeter_f_um']}")
    changed["junctions"][4]["perimeter_f_um"] = tables["junctions"][4]["perimeter_f_um"] * (1 + 0.5e-6)
    assert characterise.compare(tables, changed, "data") is None


def test_check_finds_a_missing_row(tables):
    shorter = dict(tables, capacitors=tables["capacitors"][:-1])
    assert "rows" in characterise.compare(tables, shorter, "data")
    assert "rows" in characterise.compare(shorter, tables, "data")


def test_failed_corner_writes_no_table(tmp_path, monkeypatch):
    def run_corner(corner, temps, design, models, folder):
        if corner["name"] == "ss":
            raise CharacteriseError("ss failed")
        return [], [], [], []

    monkeypatch.setattr(characterise, "run_corner", run_corner)
    assert characterise.main(["--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


# HAND CALCULATIONS
def test_sweep_currents_and_held_voltages(inputs, tables):
    design, _, _ = inputs
    for device in design["devices"]:
        rows = [row for row in tables["transistors"] if row["name"] == device["name"]]
        assert len(rows) == 9 * len(device["currents"])
        if device["bias"] != "follower":
            for index, row in enumerate(rows):
                assert close(row["id_a"], device["currents"][index % len(device["currents"])], 1e-3)
    for row in tables["transistors"]:
        if row["name"] == "preamp_load":
            assert close(row["vds_v"], 3.3 - 0.75, 1e-5)
        if row["name"] == "follower":
            assert close(row["vds_v"] - row["vgs_v"], 0.75, 1e-4)


@pytest.mark.parametrize("corner, level", [("tt", "nom"), ("ss", "high"), ("ff", "low")])
def test_mim_against_the_kit_formula(tables, corner, level):
    text = (characterise.models_folder() / f"parameters_cap_{level}.spice").read_text()

    def value(name):
        base, step = re.search(rf"^\.param {name} = \{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}", text, re.M).groups()
        return float(base) + float(step)

    area, grow = value("sw_cap_mim_ca"), value("sw_cap_mim_dw") * 1e6
    row = pick(tables["capacitors"], corner=corner, temp_c=27.0, name="cpz")
    assert close(row["c_f"], area * (row["w_um"] + grow) * (row["l_um"] + grow), 1e-4)


def weak_point(tables):
    return pick(tables["transistors"], corner="tt", temp_c=27.0, name="feedback", id_a=pytest.approx(1e-14, rel=1e-3, abs=0))


@pytest.mark.xfail(strict=True, reason="at 10 fA the kit's channel noise is below 1 % of 2qI; "
                                       "the feedback diode also sits at Vds = 8 mV there")
def test_white_noise_against_shot_noise(tables):
    row = weak_point(tables)
    assert close(row["sid_white_a2hz"], 2 * CHARGE * row["id_a"], 0.2)


def test_weak_inversion_gm_over_id(tables):
    row = weak_point(tables)
    slope = 1 + row["gmb_s"] / row["gm_s"]
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    assert close(row["gm_s"] / row["id_a"], 1 / (slope * thermal), 0.15)


def test_flicker_exponent_is_the_kit_value(tables):
    for name, device in (("preamp_input", "nfet"), ("mrfs", "pfet")):
        row = pick(tables["transistors"], corner="tt", temp_c=27.0, name=name, id_a=pytest.approx(2e-7, rel=1e-3, abs=0))
        assert close(row["flicker_slope"], KIT_FLICKER_EXPONENT[device], 0.01)


def test_mismatch_coefficients(tables):
    assert {row["device"]: row["avt_v_um"] for row in tables["mismatch"]} == {"nfet": 8.2e-3, "pfet": 12e-3}


@pytest.mark.parametrize("name, current", [("preamp_input", 2e-7), ("follower", 2e-8), ("mrfs", 1e-9)])
def test_point_against_plain_sources(tmp_path, inputs, tables, name, current):
    design, corners, _ = inputs
    device = next(device for device in design["devices"] if device["name"] == name)
    row = pick(tables["transistors"], corner="tt", temp_c=27.0, name=name, id_a=pytest.approx(current, rel=1e-3, abs=0))
    model = characterise.MODELS[device["device"]]
    if device["device"] == "nfet":
        gate, drain, source, bulk = row["vgs_v"], row["vds_v"], 0.0, 0.0
    else:
        source = bulk = 3.3
        if device["bias"] == "follower":
            source = device["gate"] + row["vgs_v"]
        gate, drain = source - row["vgs_v"], source - row["vds_v"]
    size = characterise.geometry(device)
    offset = source + (characterise.SMALL_VDS if device["device"] == "nfet" else -characterise.SMALL_VDS)
    body = [f"Vg g 0 {gate!r} ac 1", f"Vd d 0 {drain!r}", f"Vs s 0 {source!r}", f"Vb b 0 {bulk!r}",
            "Vsense d dx 0", f"X1 dx g s b {model} {size}", "H1 h 0 Vsense 1",
            f"Vg2 g2 0 {gate!r}", f"Vd2 d2 0 {drain!r} ac 1", f"X2 d2 g2 s b {model} {size}",
            f"Vg3 g3 0 {gate!r}", f"Vd3 d3 0 {source!r}", "Vsense3 d3 d3x 0", f"X3 d3x g3 s b {model} {size}",
            f"Vg4 g4 0 {gate!r}", f"Vd4 d4 0 {offset!r} ac 1", f"X4 d4 g4 s b {model} {size}",
            f"Vg5 g5 0 {gate!r}", f"Vd5 d5 0 {offset!r}", f"Vs5 s5 0 {source!r} ac 1", f"Vb5 b5 0 {bulk!r} ac 1",
            f"X5 d5 g5 s5 b5 {model} {size}"]
    step = 1e-3

    def slope(source_name, node, value, sense="Vsense"):
        return [f"dc {source_name} {value - step!r} {value + step!r} {step!r}",
                f"let q = (vecmax(i({sense})) - vecmin(i({sense}))) / (vecmax(v({node})) - vecmin(v({node})))",
                f'echo "@hand {source_name} $&q"']

    control = ["op", "let q = abs(i(Vsense))", 'echo "@hand id $&q"']
    for key in ("vdsat", "capbd"):
        control += [f"let q = abs(@m.x1.m{model}[{key}])", f'echo "@hand {key} $&q"']
    control += slope("Vg", "g", gate) + slope("Vd", "d", drain) + slope("Vb", "b", bulk)
    control += slope("Vd3", "d3", source, sense="Vsense3")
    control += ["ac lin 1 1e6 1e6", "let q = abs(imag(i(Vg))) / (2 * pi * 1e6)", 'echo "@hand cgg $&q"',
                "let q = abs(imag(i(Vg2))) / (2 * pi * 1e6)", 'echo "@hand cgd $&q"',
                "let q = abs(imag(i(Vg4))) / (2 * pi * 1e6)", 'echo "@hand cgd0 $&q"',
                "let q = abs(imag(i(Vd5))) / (2 * pi * 1e6)", 'echo "@hand cds0 $&q"',
                "noise v(h) Vg dec 1 1 1e8", "setplot previous", "let q = vecmin(onoise_spectrum)^2",
                'echo "@hand white $&q"', "let q = onoise_spectrum[0]^2 - vecmin(onoise_spectrum)^2",
                'echo "@hand flicker $&q"']
    hand = simulate(tmp_path, corners["tt"], body, control)
    pairs = {"id_a": "id", "vdsat_v": "vdsat", "cdb_f": "capbd", "gm_s": "Vg", "gds_s": "Vd", "gmb_s": "Vb",
             "cgg_f": "cgg", "cgd_f": "cgd", "g0_s": "Vd3", "cgd0_f": "cgd0", "cds0_f": "cds0", "sid_white_a2hz": "white", "sid_1hz_a2hz": "flicker"}
    for column, key in pairs.items():
        assert close(row[column], hand[key], 0.02), (column, row[column], hand[key])


@pytest.mark.parametrize("excursion", [0.02, 0.2])
def test_excursion_against_plain_sources(tmp_path, inputs, tables, excursion):
    """Drain current of MRfs with its source and bulk raised above the drain and driven, its gate held."""
    design, corners, _ = inputs
    device = next(device for device in design["devices"] if device["name"] == "mrfs")
    row = pick(tables["transistors"], corner="tt", temp_c=27.0, name="mrfs", id_a=pytest.approx(1e-10, rel=1e-3, abs=0))
    moved = pick(tables["excursions"], corner="tt", temp_c=27.0, name="mrfs", id_a=row["id_a"], excursion_v=excursion)
    body = ["Vdd vdd 0 3.3", f"Vg g 0 {3.3 - row['vgs_v']!r}", f"Vd d 0 {3.3 - characterise.SMALL_VDS!r}",
            f"Vs s 0 {3.3 + excursion!r} ac 1", f"X1 d g s s {characterise.MODELS['pfet']} {characterise.geometry(device)}"]
    control = ["option temp=27", "ac lin 1 1e6 1e6", "let q = imag(i(Vd)) / (2 * pi * 1e6)", 'echo "@hand cds $&q"']
    hand = simulate(tmp_path, corners["tt"], body, control)
    assert close(moved["cds_f"], hand["cds"], 0.02)


def test_junction_of_a_third_drain(tmp_path, inputs, tables):
    _, corners, _ = inputs
    area, perimeter = 6.0, 20.0
    body = ["Vdd vdd 0 3.3"]
    for device, model in characterise.MODELS.items():
        rail = "0" if device == "nfet" else "vdd"
        body.append(f"X{device} {rail} {rail} {rail} {rail} {model} w=0.42 l=1 nf=1 ad={area} pd={perimeter}")
    control = ["option temp=27", "op"]
    for device, model in characterise.MODELS.items():
        control += [f"let q = @m.x{device}.m{model}[capbd]", f'echo "@hand {device} $&q"']
    hand = simulate(tmp_path, corners["tt"], body, control)
    for device in characterise.MODELS:
        row = pick(tables["junctions"], corner="tt", temp_c=27.0, device=device)
        assert close(row["area_f_um2"] * area + row["perimeter_f_um"] * perimeter, hand[device], 0.01)
