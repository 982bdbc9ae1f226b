import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from . import chain, characterise, model
from .chain import Q, thermal_voltage

ROOT = Path(__file__).resolve().parents[2]
DESIGN = "channel/design.yaml"
LIMITS = "signoff/channel.limits.toml"
TABLES = "channel/device_data"

CHARGES = (100, 250, 500, 1000, 2000, 4000)
STEP = 0.5e-9
LONG_END = 5.2e-6
RETURN_START = 1.5e-6
RETURN_STOP = 5.0e-6
RETURN_SHARE = 0.02
SEARCH = 200
NOISE_POINTS = 3000
REFERENCE_TEMP = 27                 # IBIAS takes its stated value here, and ITH is calibrated here
BASELINE_RISE = (33, 55)            # mV, rise of the baseline reference at the 1 MHz train
NOT_ESTIMATED = {
    "startup": "set by the precharge one-shot of the discriminator step",
    "powerdown_current": "set by the power-down switches of the discriminator step",
    "area": "set by the layout steps",
    "count_rate": "needs the clipping follower and baseline filter of the discriminator step",
}
# Rows held in every mismatch sample, which only the match deck's samples judge. The sizing
# estimates the nominal circuit, and the nominal figures are those of the rows without mismatch.
SAMPLED = {
    "peaking_time_mismatch": "judged only over the match deck's 40 mismatch samples",
    "gain_mismatch": "judged only over the match deck's 40 mismatch samples",
    "baseline_return_mismatch": "judged only over the match deck's 40 mismatch samples",
    "threshold_peak_spread": "judged only over the match deck's 40 mismatch samples",
}


class DesignError(Exception):
    pass


# DESIGN
DEVICE_KEYS = {"device", "w", "l", "current", "bias", "sweep", "drain", "gate", "ad", "pd", "fingers", "excursions"}
NEEDED_DEVICES = ("preamp_input", "preamp_load", "feedback", "shaper_finger", "shaper_load", "mrfs", "follower",
                  "comparator")
NEEDED_CAPACITORS = ("cf", "cpz", "cfs")
NEEDED_PARASITICS = ("preamp_input", "preamp_output", "shaper_input", "out")
MARGIN_KEYS = ("gain", "enc", "baseline_return", "active_current", "peaking_time")
BRANCH_NAMES = ("preamp_input", "shaper_input", "out_replica", "mrfs_replica", "ibias", "ith")
LAW_KEYS = {"current", "ptat_share"}
REPLICA_KEYS = {"fingers", "ibias_share"}


def _positive(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{path}: {key}: {value!r} is not a positive number")
    return float(value)


def _count(path, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{path}: {key}: {value!r} is not a whole number of at least 1")
    return value


def _section(path, design, key):
    if key not in design:
        raise DesignError(f"{path}: missing key {key}")
    if not isinstance(design[key], dict):
        raise DesignError(f"{path}: {key} is not a mapping")
    return design[key]


def load_design(path):
    path = Path(path)
    try:
        design = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except yaml.YAMLError as error:
        raise DesignError(f"{path}: not YAML: {error}") from None
    if not isinstance(design, dict):
        raise DesignError(f"{path}: not a mapping of design values")

    detector = _section(path, design, "detector")
    for key in ("capacitance", "leakage", "leakage_high", "rate"):
        _positive(path, f"detector.{key}", detector.get(key))
    devices = _section(path, design, "devices")
    for name in NEEDED_DEVICES:
        entry = devices.get(name)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: devices.{name} is missing")
        unknown = set(entry) - DEVICE_KEYS
        if unknown:
            raise DesignError(f"{path}: devices.{name}: unknown key {sorted(unknown)[0]}")
        if entry.get("device") not in ("nfet", "pfet"):
            raise DesignError(f"{path}: devices.{name}.device must be nfet or pfet")
        for key in ("w", "l"):
            _positive(path, f"devices.{name}.{key}", entry.get(key))
    for name in ("preamp_input", "preamp_load", "shaper_finger", "shaper_load", "follower"):
        _positive(path, f"devices.{name}.current", devices[name].get("current"))
    fingers = _count(path, "devices.shaper_finger.fingers", devices["shaper_finger"].get("fingers"))
    _count(path, "devices.mrfs.fingers", devices["mrfs"].get("fingers"))
    _count(path, "out_replica_fingers", design.get("out_replica_fingers"))
    for name in ("feedback", "mrfs"):
        for key in ("ad", "pd"):
            _positive(path, f"devices.{name}.{key}", devices[name].get(key))
    capacitors = _section(path, design, "capacitors")
    for name in NEEDED_CAPACITORS:
        if not isinstance(capacitors.get(name), dict):
            raise DesignError(f"{path}: capacitors.{name} is missing")
        for key in ("w", "l"):
            _positive(path, f"capacitors.{name}.{key}", capacitors[name].get(key))
    parasitics = _section(path, design, "parasitics")
    for name in NEEDED_PARASITICS:
        value = parasitics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise DesignError(f"{path}: parasitics.{name}: {value!r} is not a capacitance")
    _count(path, "pole_zero_copies", design.get("pole_zero_copies"))
    for key in ("supply", "cr_constant", "threshold_e", "threshold_sigma_budget_e",
                "follower_current", "dout_driver_train", "feedback_current"):
        _positive(path, key, design.get(key))
    if "mrfs_replica_w" in design:
        raise DesignError(f"{path}: mrfs_replica_w: the replica is mrfs_replica.fingers units of the MRfs "
                          "geometry, so the key must go")
    replica = _section(path, design, "mrfs_replica")
    unknown = set(replica) - REPLICA_KEYS
    if unknown:
        raise DesignError(f"{path}: mrfs_replica: unknown key {sorted(unknown)[0]}")
    _count(path, "mrfs_replica.fingers", replica.get("fingers"))
    share = replica.get("ibias_share")
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 < share <= 1:
        raise DesignError(f"{path}: mrfs_replica.ibias_share: {share!r} is not a share of IBIAS above 0 and "
                          "at most 1")
    bias = _section(path, design, "ibias")
    unknown = set(bias) - LAW_KEYS
    if unknown:
        raise DesignError(f"{path}: ibias: unknown key {sorted(unknown)[0]}")
    _positive(path, "ibias.current", bias.get("current"))
    share = bias.get("ptat_share")
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 <= share <= 1:
        raise DesignError(f"{path}: ibias.ptat_share: {share!r} is not a share from 0 (constant) to 1 (PTAT)")
    if "mrfs_bias" in design:
        raise DesignError(f"{path}: mrfs_bias: the MRfs replica is divided from IBIAS and follows its law "
                          "(ibias.ptat_share), so the key must go")
    if design.get("return_arrangement") != "pmos_source_on_out":
        raise DesignError(f"{path}: return_arrangement: only pmos_source_on_out is modelled")
    branches = _section(path, design, "branches")
    for name, value in branches.items():
        if value not in BRANCH_NAMES:
            _positive(path, f"branches.{name}", value)
    for needed in BRANCH_NAMES:
        wanted = 2 if needed == "ith" else 1
        if list(branches.values()).count(needed) != wanted:
            raise DesignError(f"{path}: branches must count {needed} " + ("twice" if needed == "ith" else "once"))
    for load, amplifier, count in (("preamp_load", "preamp_input", 1), ("shaper_load", "shaper_finger", fingers)):
        if not math.isclose(devices[load]["current"], count * devices[amplifier]["current"], rel_tol=1e-9):
            raise DesignError(f"{path}: devices.{load}.current must equal the current of {amplifier}"
                              + (" times its fingers" if count > 1 else ""))
    limits = _section(path, design, "design_limits")
    for key in DESIGN_ROWS:
        value = limits.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"{path}: design_limits.{key}: {value!r} is not a number")
    margins = _section(path, design, "margins")
    for key in MARGIN_KEYS:
        _positive(path, f"margins.{key}", margins.get(key))
    return design


# LIMITS
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False


def load_limits(path):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not TOML: {error}") from None
    corners = limits.get("corner")
    if not corners:
        raise DesignError(f"{path}: no [[corner]]")
    rows, temps = [], set()
    for spec in limits.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DesignError(f"{path}: a [[spec]] without name or figure")
        rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("min"), spec.get("max"),
                        bool(spec.get("stretch", False))))
        if not spec.get("stretch"):
            temps.update(spec.get("at", {}).get("temp", []))
    if not rows:
        raise DesignError(f"{path}: no [[spec]] rows")
    if not temps:
        temps = {corner["temp"] for corner in corners}
    points = [(corner["name"], temp) for corner in corners for temp in sorted(temps)]
    return rows, points


# DEVICE TABLE
class Table:
    """Device data at every corner point, interpolated in log current."""

    def __init__(self, folder):
        try:
            tables = characterise.load(folder)
        except characterise.CharacteriseError as error:
            raise DesignError(f"device table: {error}") from None
        self.transistors, self.junctions = tables["transistors"], tables["junctions"]
        self.capacitors, self.mismatch = tables["capacitors"], tables["mismatch"]
        self.excursions = tables["excursions"]

    def curve(self, point, name):
        corner, temp = point
        rows = [row for row in self.transistors
                if row["corner"] == corner and row["temp_c"] == temp and row["name"] == name]
        if len(rows) < 2:
            raise DesignError(f"device table: no sweep of {name} at {corner}, {temp} C; "
                              "rerun python3 -m rinprim.channel.characterise")
        return sorted(rows, key=lambda row: row["id_a"])

    def at(self, point, name, current):
        rows = self.curve(point, name)
        low, high = rows[0]["id_a"], rows[-1]["id_a"]
        if not low * (1 - 1e-6) <= current <= high * (1 + 1e-6):
            raise DesignError(f"device table: {name} at {current:.4g} A is outside its sweep "
                              f"({low:.4g} to {high:.4g} A) at {point[0]}, {point[1]} C")
        x = np.log([row["id_a"] for row in rows])
        values = {}
        for key, value in rows[0].items():
            if isinstance(value, float) and key not in ("temp_c", "w_um", "l_um"):
                column = np.array([row[key] for row in rows])
                if key in LINEAR or np.any(column <= 0):
                    values[key] = float(np.interp(math.log(current), x, column))
                else:
                    values[key] = float(np.exp(np.interp(math.log(current), x, np.log(column))))
        values["id_a"] = current
        return values

    def moved(self, point, name, current):
        """Source excursions and the drain-to-source-and-bulk capacitance at each, interpolated in log current."""
        rows = [row for row in self.excursions
                if row["corner"] == point[0] and row["temp_c"] == point[1] and row["name"] == name]
        if not rows:
            raise DesignError(f"device table: no source excursions of {name} at {point[0]}, {point[1]} C; "
                              f"give devices.{name}.excursions and rerun python3 -m rinprim.channel.characterise")
        steps = sorted({row["id_a"] for row in rows})
        voltages = sorted({row["excursion_v"] for row in rows})
        if not steps[0] * (1 - 1e-6) <= current <= steps[-1] * (1 + 1e-6):
            raise DesignError(f"device table: {name} at {current:.4g} A is outside its excursion steps "
                              f"({steps[0]:.4g} to {steps[-1]:.4g} A) at {point[0]}, {point[1]} C")
        grid = {(row["id_a"], row["excursion_v"]): row["cds_f"] for row in rows}
        if len(grid) != len(steps) * len(voltages):
            raise DesignError(f"device table: the source excursions of {name} at {point[0]}, {point[1]} C "
                              "are not the same at every current")
        x = np.log(steps)
        return np.array(voltages), np.array([np.interp(math.log(current), x, [grid[(step, voltage)] for step in steps])
                                             for voltage in voltages])

    def junction(self, point, device):
        for row in self.junctions:
            if (row["corner"], row["temp_c"], row["device"]) == (point[0], point[1], device):
                return row["area_f_um2"], row["perimeter_f_um"]
        raise DesignError(f"device table: no {device} junction at {point[0]}, {point[1]} C")

    def capacitor(self, point, name):
        for row in self.capacitors:
            if (row["corner"], row["temp_c"], row["name"]) == (point[0], point[1], name):
                return row["c_f"]
        raise DesignError(f"device table: no capacitor {name} at {point[0]}, {point[1]} C")

    def avt(self, device):
        for row in self.mismatch:
            if row["device"] == device:
                return row["avt_v_um"]
        raise DesignError(f"device table: no mismatch coefficient of {device}")


LINEAR = ("vgs_v", "vds_v", "vdsat_v", "flicker_slope")


def inverse(rows, key, target):
    """Current at which a rising column of a sweep reaches target, interpolated as Table.at does."""
    x = np.log([row["id_a"] for row in rows])
    column = np.array([row[key] for row in rows])
    if not column[0] <= target <= column[-1]:
        raise DesignError(f"{key} = {target:.4g} is outside the sweep ({column[0]:.4g} to {column[-1]:.4g})")
    if key in LINEAR:
        return float(np.exp(np.interp(target, column, x)))
    return float(np.exp(np.interp(math.log(target), np.log(column), x)))


def law(design, temp_c):
    """IBIAS at temp_c over its 27 C value: (1 - share) + share T / 300.15 K."""
    share = design["ibias"]["ptat_share"]
    return 1 - share + share * (temp_c + chain.ZERO_C) / (REFERENCE_TEMP + chain.ZERO_C)


def junction(table, point, device, entry):
    area, perimeter = table.junction(point, device)
    return area * entry["ad"] + perimeter * entry["pd"]


# ONE CORNER POINT
def constants(design, table, point, cf_scale=1.0):
    """Effective capacitances, loop gains and time constants of the preamplifier and shaper at one point."""
    devices = design["devices"]
    parasitics = design["parasitics"]
    copies = design["pole_zero_copies"]
    fingers = devices["shaper_finger"]["fingers"]
    scale = law(design, point[1])

    preamp = table.at(point, "preamp_input", scale * devices["preamp_input"]["current"])
    load = table.at(point, "preamp_load", scale * devices["preamp_load"]["current"])
    finger = table.at(point, "shaper_finger", scale * devices["shaper_finger"]["current"])
    shaper_load = table.at(point, "shaper_load", scale * devices["shaper_load"]["current"])
    feedback_junction = junction(table, point, "nfet", devices["feedback"])

    cf_mim = cf_scale * table.capacitor(point, "cf")
    cpz = table.capacitor(point, "cpz")
    cfs_mim = table.capacitor(point, "cfs")
    cout = table.capacitor(point, "cout") if "cout" in design["capacitors"] else 0.0
    rf = thermal_voltage(point[1]) / feedback_current(design, point[1])

    # preamplifier
    cf = cf_mim + preamp["cgd_f"]
    ci1 = (design["detector"]["capacitance"] + preamp["cgg_f"] - preamp["cgd_f"] + feedback_junction
           + parasitics["preamp_input"])
    co1 = (cpz + preamp["cdb_f"] + load["cdb_f"] + load["cgd_f"] + (copies + 1) * feedback_junction
           + parasitics["preamp_output"])
    gain1 = preamp["gm_s"] / (preamp["gds_s"] + load["gds_s"])
    transfer1 = gain1 * cf / (ci1 + cf * (1 + gain1))
    tau1 = (ci1 * co1 + cf * (ci1 + co1)) / (preamp["gm_s"] * cf)

    # MRfs at the replica's gate-source voltage
    mrfs = mrfs_bias(design, table, point)

    # shaper, with MRfs near zero drain-source voltage: the charge that a moving OUT puts on its drain (junction
    # included) lies across Cfs, and its channel splits its gate capacitance between OUT and the shaper input
    gm2 = fingers * finger["gm_s"]
    go2 = fingers * finger["gds_s"] + shaper_load["gds_s"]
    cfs = cfs_mim + fingers * finger["cgd_f"] + mrfs["across"]
    ci2 = (cpz + fingers * (finger["cgg_f"] - finger["cgd_f"]) + copies * feedback_junction + mrfs["gate"]
           + parasitics["shaper_input"])
    co2 = (cout + parasitics["out"] + fingers * finger["cdb_f"] + shaper_load["cdb_f"] + shaper_load["cgd_f"]
           + mrfs["gate"])
    gain2 = gm2 / go2
    transfer2 = gain2 * cfs / (ci2 + cfs * (1 + gain2))
    tau2 = (ci2 * co2 + cfs * (ci2 + co2)) / (gm2 * cfs)
    tau_cr = cfs / mrfs["conductance"]
    network = chain.Network(ci1=ci1, co1=co1 - cpz, cf=cf, rf=rf,
                            gm1=preamp["gm_s"], go1=preamp["gds_s"] + load["gds_s"], cpz=cpz, copies=copies,
                            ci2=ci2 - cpz, co2=co2, cfs=cfs, gm2=gm2, go2=go2)

    return {
        "network": network,
        "point": point, "cf_mim": cf_mim, "cf": cf, "cpz": cpz, "cfs_mim": cfs_mim, "cfs": cfs,
        "mrfs_across": mrfs["across"], "ci1": ci1, "co1": co1, "ci2": ci2, "co2": co2,
        "gain1": gain1, "gain2": gain2, "transfer1": transfer1, "transfer2": transfer2,
        "tau1": tau1, "tau2": tau2, "tau_cr": tau_cr, "gm1": preamp["gm_s"], "gm2": gm2, "go2": go2,
        "go1": preamp["gds_s"] + load["gds_s"],
        "rf": rf, "copies": copies,
        "preamp": preamp, "load": load, "finger": finger, "shaper_load": shaper_load, "mrfs": mrfs,
    }


def feedback_current(design, temp_c, leakage=None):
    """Current through Mf: the detector leakage and the standing current into IN, which follows the law of IBIAS."""
    if leakage is None:
        leakage = design["detector"]["leakage"]
    return leakage + design["feedback_current"] * law(design, temp_c)


def replica_current(design):
    """MRfs replica current at 27 C, the share of IBIAS that its sink mirrors from the reference."""
    return design["ibias"]["current"] * design["mrfs_replica"]["ibias_share"]


def mrfs_bias(design, table, point):
    """One MRfs unit at the gate-source voltage of one replica unit, and the totals of MRfs's units.

    The replica and MRfs are units of the same geometry, so each MRfs unit is read at the replica current over
    the replica's units. The table's unit carries the shared drain of MRfs. The replica's whole drains add
    junction capacitance and leakage on the gate node only."""
    replica = design["_replica"] * law(design, point[1])
    units = design["devices"]["mrfs"]["fingers"]
    current = replica / design["mrfs_replica"]["fingers"]
    values = table.at(point, "mrfs", current)
    excursion, moved = table.moved(point, "mrfs", current)
    values.update(replica=replica, units=units, slope=values["g0_s"] / values["gm_s"],
                  conductance=units * values["g0_s"], across=units * values["cds0_f"], gate=units * values["cgd0_f"],
                  excursion=excursion, moved=units * moved)
    return values


# LARGE SIGNAL
class Feedback:
    """MRfs current against the OUT and shaper-input excursions at every point.

    The forward current is the saturated diode curve at the gate-source voltage of the moved OUT, and the reverse
    current the same curve n times the drain-source voltage lower, as in weak inversion with the n-well on the
    source. n is the measured zero-bias conductance over gm, so the small-signal resistance is the kit's own.
    The curve is that of one unit, and MRfs carries it in each of its units."""

    def __init__(self, table, points, mrfs, lanes=None):
        lanes = np.arange(len(points)) if lanes is None else np.asarray(lanes)
        curves = [table.curve(point, "mrfs") for point in points]
        low = min(rows[0]["vgs_v"] for rows in curves)
        high = max(rows[-1]["vgs_v"] for rows in curves)
        self.start, self.step = low - 0.6, 1e-3
        grid = np.arange(self.start, high + 0.6, self.step)
        self.log_current = np.empty((len(points), len(grid)))
        for index, rows in enumerate(curves):
            vgs = np.array([row["vgs_v"] for row in rows])
            log_id = np.log([row["id_a"] for row in rows])
            inside = np.interp(grid, vgs, log_id)
            below = log_id[0] + (grid - vgs[0]) * (log_id[1] - log_id[0]) / (vgs[1] - vgs[0])
            above = log_id[-1] + (grid - vgs[-1]) * (log_id[-1] - log_id[-2]) / (vgs[-1] - vgs[-2])
            self.log_current[index] = np.where(grid < vgs[0], below, np.where(grid > vgs[-1], above, inside))
        self.rows = lanes
        self.bias = np.array([values["vgs_v"] for values in mrfs])[lanes]
        self.slope = np.array([values["slope"] for values in mrfs])[lanes]
        self.units = np.array([values["units"] for values in mrfs])[lanes]
        self.excursion = mrfs[0]["excursion"]
        if any(not np.array_equal(values["excursion"], self.excursion) for values in mrfs):
            raise DesignError("device table: the source excursions of mrfs differ between the points")
        self.moved = np.array([values["moved"] - values["moved"][0] for values in mrfs])[lanes]

    def saturated(self, vgs):
        position = np.clip((vgs - self.start) / self.step, 0, self.log_current.shape[1] - 1.001)
        index = position.astype(int)
        fraction = position - index
        log_id = (self.log_current[self.rows, index] * (1 - fraction)
                  + self.log_current[self.rows, index + 1] * fraction)
        return self.units * np.exp(log_id)

    def __call__(self, out, node):
        forward = self.saturated(self.bias + out)
        reverse = self.saturated(self.bias + out - self.slope * (out - node))
        return forward - reverse

    def across(self, out, node):
        """Capacitance that MRfs adds between the shaper input and OUT over its value at rest.

        OUT under the shaper input holds the value at rest, and beyond the last excursion the last value."""
        position = np.interp(out - node, self.excursion, np.arange(len(self.excursion)))
        index = np.minimum(position.astype(int), len(self.excursion) - 2)
        fraction = position - index
        lanes = np.arange(len(index))
        return self.moved[lanes, index] * (1 - fraction) + self.moved[lanes, index + 1] * fraction


def lane_network(values):
    """One network whose constants are arrays over the lanes."""
    fields = vars(values[0]["network"]).keys()
    return chain.Network(**{key: np.array([getattr(entry["network"], key) for entry in values]) for key in fields})


def solve_shift(feedback, current):
    """OUT excursion at which MRfs carries a DC current, by bisection."""
    low, high = np.full(len(current), -0.3), np.full(len(current), 0.8)
    for _ in range(SEARCH):
        middle = (low + high) / 2
        above = feedback(middle, np.zeros_like(middle)) > current
        high, low = np.where(above, middle, high), np.where(above, low, middle)
    return (low + high) / 2


# NOISE
def density(values, frequency):
    """Drain current noise of a table point, white plus flicker."""
    return values["sid_white_a2hz"] + values["sid_1hz_a2hz"] / frequency ** values["flicker_slope"]


def enc(design, values, gain):
    """ENC from every noise current of the chain, each through its own transimpedance to OUT."""
    fingers = design["devices"]["shaper_finger"]["fingers"]
    leakage = design["detector"]["leakage"]
    standing = design["feedback_current"] * law(design, values["point"][1])
    carried = feedback_current(design, values["point"][1])
    kelvin = values["point"][1] + chain.ZERO_C
    frequency = np.logspace(0, 9, NOISE_POINTS)
    sources = [
        (chain.PRE, None, density(values["preamp"], frequency) + density(values["load"], frequency)),
        (chain.OUT, None, fingers * density(values["finger"], frequency) + density(values["shaper_load"], frequency)),
        (chain.IN, None, np.full_like(frequency, 2 * Q * (leakage + standing))),    # detector, standing source
        (chain.IN, chain.PRE, np.full_like(frequency, 2 * Q * carried)),            # Mf
        (chain.PRE, chain.NODE, np.full_like(frequency, 2 * Q * values["copies"] * carried)),
        (chain.NODE, chain.OUT, np.full_like(frequency, 4 * chain.K * kelvin * values["mrfs"]["conductance"])),
    ]
    return chain.network_enc(values["network"], values["mrfs"]["conductance"], frequency, sources, gain)


# FIGURES
def estimate(design, table, points):
    """Every figure at every point, with the constants behind them."""
    reference = next((point for point in points if point[1] == 27 and point[0] == "tt"), points[0])
    design = dict(design, _replica=replica_current(design))
    values = [constants(design, table, point) for point in points]
    doubled = [constants(design, table, point, cf_scale=2.0) for point in points]
    feedback = Feedback(table, points, [entry["mrfs"] for entry in values])

    # linear chain
    for entry in values:
        factor, time = chain.peak_factor(entry["tau_cr"], entry["tau1"], entry["tau2"])
        entry["peak_factor"], entry["cr_rc2_peaking"] = factor, time
        entry["cr_rc2_gain"] = (Q / entry["cf"] * entry["cpz"] / entry["cfs"] * factor
                                * entry["transfer1"] * entry["transfer2"])
        conductance = entry["mrfs"]["conductance"]
        span = 12 * max(entry["tau_cr"], entry["tau1"], entry["tau2"])
        peak, time = chain.linear_peak(entry["network"], conductance, span)
        entry["linear_gain"], entry["linear_peaking"] = peak * Q, time
        entry["poles"] = chain.time_constants(entry["network"], conductance)
        entry["enc"] = enc(design, entry, peak)
        times = np.linspace(0, LONG_END, 1041)
        response = chain.linear_response(entry["network"], conductance, times) / peak
        window = (times >= RETURN_START) & (times <= RETURN_STOP)
        entry["linear_return"] = float(np.max(np.abs(response[window])))
        outside = np.nonzero(np.abs(response) > RETURN_SHARE)[0]
        entry["linear_settle"] = float(times[outside[-1]]) if len(outside) else 0.0

    # large signal, every charge and the doubled Cf as lanes of one integration
    lanes = [(charge, index, values[index]) for charge in CHARGES for index in range(len(points))]
    lanes += [(1000, index, doubled[index]) for index in range(len(points))]
    pulses = Feedback(table, points, [entry["mrfs"] for entry in values], [index for _, index, _ in lanes])
    electrons = np.array([charge for charge, _, _ in lanes], dtype=float)
    times, trace = chain.pulse(lane_network([entry for _, _, entry in lanes]), pulses, electrons, LONG_END, STEP,
                               pulses.across)
    height, when = chain.peak(times, trace)
    deviation, last = chain.settle(times, trace, RETURN_SHARE, RETURN_START, RETURN_STOP)
    count = len(points)
    peaks = {charge: height[number * count:(number + 1) * count] for number, charge in enumerate(CHARGES)}
    for index, entry in enumerate(values):
        gain_lane = CHARGES.index(1000) * count + index
        return_lane = CHARGES.index(4000) * count + index
        entry["gain"], entry["peaking"] = height[gain_lane] / 1000, when[gain_lane]
        entry["peak_4000"], entry["return"] = height[return_lane], deviation[return_lane]
        entry["settle"] = last[return_lane]
        entry["doubled_gain"] = height[len(CHARGES) * count + index] / 1000
        small_lane = CHARGES.index(100) * count + index
        entry["small_gain"], entry["small_peaking"] = height[small_lane] / 100, when[small_lane]

    # lcapy reference at the typical point
    typical = values[points.index(reference)]
    network = typical["network"]
    lcapy = model.reference({
        "cf": network.cf, "cpz": network.cpz, "cfs": network.cfs, "rf": network.rf,
        "rfs": 1 / typical["mrfs"]["conductance"], "copies": network.copies, "ci1": network.ci1, "co1": network.co1,
        "gm1": network.gm1, "go1": network.go1, "ci2": network.ci2, "co2": network.co2, "gm2": network.gm2,
        "go2": network.go2}, 100)
    typical["lcapy_gain"], typical["lcapy_peaking"] = lcapy.gain * 1e-6, lcapy.peaking * 1e-9
    design["_reference"] = reference

    # leakage
    copies = design["pole_zero_copies"]
    detector = design["detector"]
    quiet = solve_shift(feedback, np.array([copies * feedback_current(design, temp) for _, temp in points]))
    leaky = solve_shift(feedback, np.array([copies * feedback_current(design, temp, detector["leakage_high"])
                                            for _, temp in points]))
    delta = 1e-4
    conductance = (feedback(leaky + delta, np.zeros_like(leaky)) - feedback(leaky - delta, np.zeros_like(leaky))) \
        / (2 * delta)
    for index, entry in enumerate(values):
        entry["leak_shift"] = leaky[index] - quiet[index]
        span = 12 * max(entry["tau_cr"], entry["tau1"], entry["tau2"])
        peak, _ = chain.linear_peak(entry["network"], conductance[index], span)
        entry["leak_gain"] = peak * Q / entry["linear_gain"] - 1

    # MRfs gate above VSS: OUT replica less the replica diode's source-gate voltage
    for entry in values:
        entry["gate_headroom"] = entry["finger"]["vgs_v"] - entry["mrfs"]["vgs_v"]

    # Mf at the 1 MHz train
    for entry in values:
        ut = thermal_voltage(entry["point"][1])
        mean = 1000 * Q * detector["rate"]
        entry["train_current"] = mean
        carried = feedback_current(design, entry["point"][1])
        entry["train_shift"] = ut * math.log((carried + mean) / carried)
        entry["headroom"] = entry["preamp"]["vgs_v"] - entry["preamp"]["vdsat_v"]
        entry["swing_1000"] = 1000 * Q / entry["cf"] * entry["transfer1"]
        entry["train_headroom"] = entry["headroom"] - entry["train_shift"] - entry["swing_1000"]

    threshold(design, table, points, values, peaks)
    supply(design, values)
    return design, values


def threshold(design, table, points, values, peaks):
    """ITH of each process corner for the nominal threshold at 27 C, then the threshold at every point.

    ITH is constant over temperature, so the points at other temperatures show the drift. Md2 carries the
    follower current at the law of IBIAS, and Md1 that current plus ITH."""
    charges = np.array(CHARGES, dtype=float)
    devices = design["devices"]
    for index, (entry, point) in enumerate(zip(values, points)):
        base = design["follower_current"] * law(design, point[1])
        follower = table.at(point, "follower", base)
        entry["follower_current"], entry["follower_vgs"] = base, follower["vgs_v"]
        entry["follower_gain"] = follower["gm_s"] / (follower["gm_s"] + follower["gmb_s"] + follower["gds_s"])
        entry["peak_curve"] = np.array([peaks[charge][index] for charge in CHARGES])

    calibrated = {}
    for corner in dict.fromkeys(corner for corner, _ in points):
        point = (corner, REFERENCE_TEMP)
        if point not in points:
            raise DesignError(f"no point at {corner}, {REFERENCE_TEMP} C to calibrate ITH on")
        entry = values[points.index(point)]
        trip = float(np.interp(design["threshold_e"], charges, entry["peak_curve"]))
        source = entry["follower_vgs"] + entry["follower_gain"] * trip
        calibrated[corner] = inverse(table.curve(point, "follower"), "vgs_v", source) - entry["follower_current"]
    design["_ith"] = calibrated

    follower_sigma = table.avt("pfet") / math.sqrt(devices["follower"]["w"] * devices["follower"]["l"])
    comparator = devices["comparator"]
    comparator_sigma = table.avt(comparator["device"]) / math.sqrt(comparator["w"] * comparator["l"])
    for entry, point in zip(values, points):
        entry["ith"] = calibrated[point[0]]
        loaded = table.at(point, "follower", entry["follower_current"] + entry["ith"])
        trip = (loaded["vgs_v"] - entry["follower_vgs"]) / entry["follower_gain"]
        curve = entry["peak_curve"]
        if not curve[0] <= trip <= curve[-1]:
            raise DesignError(f"threshold of {trip * 1e3:.1f} mV at OUT is outside the pulses at "
                              f"{point[0]}, {point[1]} C")
        electrons = float(np.interp(trip, curve, charges))
        slope = float(np.interp(electrons, charges, np.gradient(curve, charges)))
        entry["threshold_mv"], entry["threshold_e"] = trip * 1e3, electrons

        # each follower's offset reaches its source through its own gain, and the trip is referred to OUT
        # through the gain of Md2
        md1_gain = loaded["gm_s"] / (loaded["gm_s"] + loaded["gmb_s"] + loaded["gds_s"])
        variance = (md1_gain ** 2 + entry["follower_gain"] ** 2) * follower_sigma ** 2 + 2 * comparator_sigma ** 2
        entry["threshold_sigma"] = math.sqrt(variance) / entry["follower_gain"] / slope
        entry["threshold_floor"] = electrons - 5 * entry["enc"] - 3 * entry["threshold_sigma"]


def supply(design, values):
    """Supply current of every point: each branch at the law of IBIAS, and ITH at its corner's calibrated value."""
    devices = design["devices"]
    finger = devices["shaper_finger"]
    for entry in values:
        scale = law(design, entry["point"][1])
        named = {
            "preamp_input": scale * devices["preamp_input"]["current"],
            "shaper_input": scale * finger["fingers"] * finger["current"],
            "out_replica": scale * design["out_replica_fingers"] * finger["current"],
            "mrfs_replica": entry["mrfs"]["replica"],
            "ibias": scale * design["ibias"]["current"],
            "ith": entry["ith"],
        }
        entry["law"] = scale
        entry["branches"] = {name: named[value] if value in named else scale * value
                             for name, value in design["branches"].items()}
        entry["active_current"] = sum(entry["branches"].values())
        entry["train_supply"] = entry["active_current"] + scale * design["dout_driver_train"]


# ROWS
FIGURES = {
    "peaking_time": ("peaking", 1e9),
    "gain": ("gain", 1e6),
    "enc": ("enc", 1.0),
    "baseline_return": ("return", 100.0),
    "active_current": ("active_current", 1e6),
    "threshold_sigma": ("threshold_sigma", 1.0),
    "train_current": ("train_supply", 1e6),
    "leakage_shift": ("leak_shift", 1e3),
    "leakage_gain": ("leak_gain", 100.0),
}


@dataclass
class Verdict:
    row: Row
    value: float = None
    point: tuple = None
    margin: float = None
    status: str = "not estimated"
    reason: str = ""


def judge(row, figures, goal=None):
    """The worst point of one row and whether its estimate meets the limit (and the margin goal, if any).

    figures maps each point to its estimate in the row's unit. A row with a min and a max is judged on the
    distance to the nearer limit; a row with neither reports its largest magnitude."""
    if not figures:
        raise DesignError(f"{row.name}: no figures to judge")
    for point, value in figures.items():
        if value is None or not math.isfinite(value):
            raise DesignError(f"{row.name}: no estimate at {point[0]}, {point[1]} C")

    def distance(value):
        if row.low is not None and row.high is not None:
            return min(value - row.low, row.high - value)
        if row.low is not None:
            return (value - row.low) / abs(row.low) if row.low else value
        if row.high is not None:
            return (row.high - value) / abs(row.high) if row.high else -value
        return -abs(value)

    point = min(figures, key=lambda key: distance(figures[key]))
    value = figures[point]
    margin = distance(value)
    if row.low is None and row.high is None:
        return Verdict(row, value, point, None, "no limit")
    status = "met" if margin >= 0 else "miss"
    if status == "met" and goal is not None and margin < goal:
        status = "met, short of the margin goal"
    return Verdict(row, value, point, margin, status)


DESIGN_ROWS = {
    "mrfs_gate_headroom": ("MRfs gate above VSS", "gate_headroom", 1.0, "V"),
    "train_headroom": ("preamplifier input headroom at the 1 MHz train", "train_headroom", 1.0, "V"),
    "threshold_floor": ("threshold less five ENC and three threshold sigma", "threshold_floor", 1.0, "e-"),
}


def figures_of(values, key, scale=1.0):
    return {entry["point"]: entry[key] * scale for entry in values}


def each_point(row, figures, goal=None):
    """Status of a row at every point on its own, so that a miss is charged to its own point only."""
    return {point: judge(row, {point: value}, goal).status for point, value in figures.items()}


def verdicts(design, rows, values):
    goals = design["margins"]
    result = []
    for name, (about, key, scale, unit) in DESIGN_ROWS.items():
        row = Row(f"{name} (design)", about, unit, low=design["design_limits"][name])
        result.append(judge(row, figures_of(values, key, scale)))
    for row in rows:
        if row.name in NOT_ESTIMATED or row.name in SAMPLED:
            result.append(Verdict(row, reason=NOT_ESTIMATED.get(row.name) or SAMPLED[row.name]))
            continue
        if row.name not in FIGURES:
            raise DesignError(f"{row.name}: the sizing script has no estimate for this row")
        key, scale = FIGURES[row.name]
        result.append(judge(row, figures_of(values, key, scale), goals.get(row.name)))
    return result


# REPORT
def where(point):
    return f"{point[0]}, {point[1]} C"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f"at least {row.low:g}"
    if row.high is not None:
        return f"at most {row.high:g}"
    return "none"


def poles_text(poles):
    """Shaping poles as time constants, complex pairs with their Q; the cancelled Rf Cf pole is left out."""
    words = []
    for pole in poles:
        tau = 1 / abs(pole.real)
        if tau > 10e-6 or pole.imag < 0:
            continue
        if pole.imag > 0:
            words.append(f"{tau * 1e9:.0f} ns pair, Q {abs(pole) / (2 * abs(pole.real)):.2f}")
        else:
            words.append(f"{tau * 1e9:.0f} ns")
    return ", ".join(words)


def margin_text(verdict):
    row = verdict.row
    if verdict.margin is None:
        return ""
    if row.low is not None and row.high is not None:
        return f"{verdict.margin:.1f} {row.unit}"
    limit = row.low if row.low is not None else row.high
    if row.unit == "V":
        return f"{abs(limit) * verdict.margin * 1e3:.0f} mV"
    if limit == 0:
        return f"{verdict.margin:.0f} {row.unit}"
    return f"{100 * verdict.margin:.0f} %"


def moved(entry, excursion):
    """Capacitance that MRfs adds across Cfs with OUT the excursion above the shaper input."""
    mrfs = entry["mrfs"]
    return mrfs["across"] + float(np.interp(excursion, mrfs["excursion"], mrfs["moved"])) - mrfs["moved"][0]


def row_named(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise DesignError(f"the limits have no row {name}")


def report(design, rows, values):
    lines = ["| Row | Figure | Estimate | Worst point | Limit | Margin | Status |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for verdict in verdicts(design, rows, values):
        row = verdict.row
        name = row.name + (" (stretch)" if row.stretch else "")
        if verdict.value is None:
            lines.append(f"| {name} | {row.figure} | not estimated | | {limit_text(row)} {row.unit} | | "
                         f"{verdict.reason} |")
            continue
        lines.append(f"| {name} | {row.figure} | {verdict.value:.4g} {row.unit} | {where(verdict.point)} | "
                     f"{limit_text(row)} {row.unit} | {margin_text(verdict)} | {verdict.status} |")

    share = design["ibias"]["ptat_share"]
    temps = sorted({entry["point"][1] for entry in values})
    lines += ["", f"| IBIAS law, PTAT share {share:g} | " + " | ".join(f"{temp} C" for temp in temps) + " |",
              "| --- " * (len(temps) + 1) + "|",
              "| Factor | " + " | ".join(f"{law(design, temp):.4f}" for temp in temps) + " |",
              "| IBIAS | " + " | ".join(f"{law(design, temp) * design['ibias']['current'] * 1e9:.2f} nA"
                                        for temp in temps) + " |"]

    supply_row = row_named(rows, "active_current")
    supply_status = each_point(supply_row, figures_of(values, "active_current", 1e6),
                               design["margins"].get("active_current"))
    lines += ["", "| Point | Peaking | Gain 1000 e- | Doubled Cf | ENC | Return 4000 e- | Within 2 % | Supply | "
              "Supply row | ITH | Threshold | At OUT | Threshold sigma |",
              "| --- " * 13 + "|"]
    for entry in values:
        lines.append(
            f"| {where(entry['point'])} | {entry['peaking'] * 1e9:.0f} ns | {entry['gain'] * 1e6:.1f} uV/e- | "
            f"{entry['doubled_gain'] * 1e6:.1f} uV/e- | {entry['enc']:.1f} e- | {entry['return'] * 100:.2f} % | "
            f"{entry['settle'] * 1e6:.2f} us | {entry['active_current'] * 1e6:.3f} uA | "
            f"{supply_status[entry['point']]} | {entry['ith'] * 1e9:.1f} nA | {entry['threshold_e']:.0f} e- | "
            f"{entry['threshold_mv']:.1f} mV | {entry['threshold_sigma']:.1f} e- |")

    lines += ["", "| Point | Cf | Cfs | tau1 | tau2 | CR | CR-RC2 peak factor | Network poles | Linear gain | "
              "Peak 4000 e- | Linear return | Linear within 2 % |",
              "| --- " * 12 + "|"]
    for entry in values:
        lines.append(
            f"| {where(entry['point'])} | {entry['cf'] * 1e15:.2f} fF | {entry['cfs'] * 1e15:.2f} fF | "
            f"{entry['tau1'] * 1e9:.0f} ns | {entry['tau2'] * 1e9:.0f} ns | {entry['tau_cr'] * 1e9:.0f} ns | "
            f"{entry['peak_factor']:.4f} | {poles_text(entry['poles'])} | {entry['linear_gain'] * 1e6:.1f} uV/e- | "
            f"{entry['peak_4000'] * 1e3:.0f} mV | {entry['linear_return'] * 100:.2f} % | "
            f"{entry['linear_settle'] * 1e6:.2f} us |")

    tt = next(entry for entry in values if entry["point"] == design["_reference"])
    lines += ["", f"| At {where(tt['point'])}, 100 e- | Gain | Peaking |", "| --- | --- | --- |",
              f"| lcapy model of the linear chain | {tt['lcapy_gain'] * 1e6:.1f} uV/e- | "
              f"{tt['lcapy_peaking'] * 1e9:.1f} ns |",
              f"| Network of the sizing script | {tt['linear_gain'] * 1e6:.1f} uV/e- | "
              f"{tt['linear_peaking'] * 1e9:.1f} ns |",
              f"| CR-RC2 peak factor of tau1, tau2 and CR | {tt['cr_rc2_gain'] * 1e6:.1f} uV/e- | "
              f"{tt['cr_rc2_peaking'] * 1e9:.1f} ns |",
              f"| Pulse integration with MRfs | {tt['small_gain'] * 1e6:.1f} uV/e- | "
              f"{tt['small_peaking'] * 1e9:.1f} ns |"]

    matched = tt["cpz"] / tt["cf"]
    calibrated = ", ".join(f"{current * 1e9:.1f} nA at {corner}" for corner, current in design["_ith"].items())
    by = {entry["point"]: entry for entry in values}
    lines += [
        "",
        f"- Pole-zero copies: {design['pole_zero_copies']} drawn, Cpz over the effective Cf is {matched:.2f} at "
        f"{where(tt['point'])} ({min(e['cpz'] / e['cf'] for e in values):.2f} to "
        f"{max(e['cpz'] / e['cf'] for e in values):.2f} over the points).",
        f"- MRfs replica current: {design['_replica'] * 1e9:.3f} nA at {REFERENCE_TEMP} C, "
        f"{design['mrfs_replica']['ibias_share']:g} of IBIAS, following its law "
        f"({min(e['mrfs']['replica'] for e in values) * 1e9:.3f} to "
        f"{max(e['mrfs']['replica'] for e in values) * 1e9:.3f} nA). Each of the {tt['mrfs']['units']} MRfs units "
        f"is read at the current of one of the {design['mrfs_replica']['fingers']} replica units, "
        f"{tt['mrfs']['id_a'] * 1e12:.1f} pA at {where(tt['point'])}.",
        f"- MRfs adds {tt['mrfs_across'] * 1e15:.2f} fF across Cfs at rest at {where(tt['point'])} "
        f"({min(e['mrfs_across'] for e in values) * 1e15:.2f} to {max(e['mrfs_across'] for e in values) * 1e15:.2f} fF "
        f"over the points), and {round(moved(tt, tt['gain'] * 1000) * 1e15, 2) + 0.0:.2f} fF with OUT "
        f"{tt['gain'] * 1000 * 1e3:.0f} mV above the shaper input at its 1000 e- peak.",
        f"- ITH calibrated at {REFERENCE_TEMP} C for {design['threshold_e']:g} e- and held at every temperature: "
        f"{calibrated}. Threshold {min(e['threshold_e'] for e in values):.0f} to "
        f"{max(e['threshold_e'] for e in values):.0f} e- ({min(e['threshold_mv'] for e in values):.1f} to "
        f"{max(e['threshold_mv'] for e in values):.1f} mV at OUT).",
    ]
    cold, hot = min(temps), max(temps)
    if ("tt", cold) in by and ("tt", hot) in by:
        drift = (by[("tt", hot)]["threshold_e"] - by[("tt", cold)]["threshold_e"]) / (hot - cold)
        lines.append(f"- Threshold drift at tt from {cold} to {hot} C: {drift:+.2f} e-/K at a fixed ITH.")
    if ("ss", hot) in by:
        entry = by[("ss", hot)]
        peak = entry["gain"] * 1000 * 1e3
        rises = ", ".join(f"{peak - entry['threshold_mv'] - rise:+.1f} mV with a {rise:g} mV rise"
                          for rise in BASELINE_RISE)
        lines.append(f"- 1000 e- peak at ss, {hot} C: {peak:.1f} mV against a threshold of "
                     f"{entry['threshold_mv']:.1f} mV at OUT, which leaves {rises} of the baseline reference at "
                     f"1 MHz.")
    lines += [
        f"- Nominal threshold {design['threshold_e']:g} e- against five times the worst ENC plus three times the "
        f"worst threshold sigma: {5 * max(e['enc'] for e in values) + 3 * max(e['threshold_sigma'] for e in values):.0f} e-.",
        f"- Mf at the 1 MHz train of 1000 e-: {tt['train_current'] * 1e12:.0f} pA, preamplifier output "
        f"{min(e['train_shift'] for e in values) * 1e3:.0f} to {max(e['train_shift'] for e in values) * 1e3:.0f} mV "
        f"lower, against {min(e['headroom'] - e['swing_1000'] for e in values) * 1e3:.0f} mV of headroom "
        f"below the baseline less a 1000 e- step.",
        f"- Supply current: {min(e['active_current'] for e in values) * 1e6:.3f} to "
        f"{max(e['active_current'] for e in values) * 1e6:.3f} uA with both ITH branches counted, and at most "
        f"{max(e['train_supply'] for e in values) * 1e6:.3f} uA with the DOUT driver at the 1 MHz train.",
    ]
    return "\n".join(lines)


BEGIN = "<!-- Generated by python3 -m rinprim.channel.sizing --doc doc/sizing.md. Edit channel/design.yaml, not this block. -->"
END = "<!-- End of the generated block. -->"
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")
TOLERANCE = 2e-3


def block(text, path):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DesignError(f"{path}: no generated block between the markers")
    return text.index(BEGIN) + len(BEGIN), text.index(END)


def differ(old, new):
    """First line where two reports differ in words or by more than the tolerance in a number, or None."""
    old_lines, new_lines = old.strip().splitlines(), new.strip().splitlines()
    if len(old_lines) != len(new_lines):
        return f"{len(old_lines)} lines against {len(new_lines)}"
    for number, (before, after) in enumerate(zip(old_lines, new_lines), 1):
        if NUMBER.sub("#", before) != NUMBER.sub("#", after):
            return f"line {number}: {before!r} against {after!r}"
        for a, b in zip(NUMBER.findall(before), NUMBER.findall(after)):
            mantissa = a.split("e")[0]
            decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
            last = 1.01 * 10 ** -decimals if "e" not in a else 0.0
            if abs(float(a) - float(b)) > max(TOLERANCE * abs(float(b)), last):
                return f"line {number}: {a} against {b}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rinprim.channel.sizing",
                                     description="estimate every row of the channel from its design values")
    parser.add_argument("--design", default=str(ROOT / DESIGN))
    parser.add_argument("--limits", default=str(ROOT / LIMITS))
    parser.add_argument("--tables", default=str(ROOT / TABLES))
    output = parser.add_mutually_exclusive_group()
    output.add_argument("--doc", metavar="FILE", help="write the report into the generated block of FILE")
    output.add_argument("--check-doc", metavar="FILE", help="fail if the generated block of FILE is out of date")
    args = parser.parse_args(argv)
    try:
        design = load_design(args.design)
        rows, points = load_limits(args.limits)
        table = Table(args.tables)
        design, values = estimate(design, table, points)
        text = report(design, rows, values)
        target = args.doc or args.check_doc
        if not target:
            print(text)
            return 0
        path = Path(target)
        try:
            document = path.read_text()
        except OSError:
            raise DesignError(f"{path}: cannot read it") from None
        start, end = block(document, path)
        if args.doc:
            path.write_text(document[:start] + "\n\n" + text + "\n\n" + document[end:])
            return 0
        problem = differ(document[start:end], text)
        if problem:
            raise DesignError(f"{path}: the sizing table is out of date ({problem}); "
                              f"run python3 -m rinprim.channel.sizing --doc {target}")
        print(f"{path}: the sizing table matches channel/design.yaml")
    except DesignError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
