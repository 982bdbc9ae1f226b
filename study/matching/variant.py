"""Size sets of the channel, written as edits of channel/channel.spice and run with signoff sim."""
import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "channel/channel.spice"
OUT = ROOT / "build/study/matching"
FIGURES = ("peaking_ns", "gain_uv_per_e", "return_pct", "threshold_peak_mv")
VALUE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)")

CONFIG = '''include = ["signoff/channel.limits.toml"]

[[cell]]
name = "rin_channel"
layout = ""
schematic = "{schematic}"
ports = "IN OUT DOUT EN IBIAS ITH VDD VSS"

[[bench]]
name = "pulse"
command = "sh benches/ith.sh benches/pulse.sp"
cell = "rin_channel"

[[bench]]
name = "match"
command = "sh benches/ith.sh benches/match.sp"
cell = "rin_channel"

[[bench]]
name = "noise"
command = "sh benches/ith.sh benches/noise.sp"
cell = "rin_channel"
'''


class VariantError(Exception):
    pass


# EDITS
def set_fields(text, instance, **fields):
    """Change w, l, mult, m, ad, pd ... of one instance line; mult and m move together unless both are given."""
    pattern = re.compile(rf"^{re.escape(instance)} .*$", re.M)
    lines = pattern.findall(text)
    if len(lines) != 1:
        raise VariantError(f"{instance}: found {len(lines)} lines")
    line = lines[0]
    if "copies" in fields:
        copies = fields.pop("copies")
        fields.setdefault("mult", copies)
        fields.setdefault("m", copies)
    for key, value in fields.items():
        if re.search(rf" {key}=\S+", line):
            line = re.sub(rf" {key}=\S+", f" {key}={value}", line)
        else:
            line = f"{line} {key}={value}"
    return pattern.sub(line, text)


def replace(text, instance, lines):
    pattern = re.compile(rf"^{re.escape(instance)} .*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise VariantError(f"{instance}: not found once")
    if not lines:
        return pattern.sub("", text).replace("\n\n\n", "\n\n")
    return pattern.sub("\n".join(lines), text)


def apply(text, edits):
    for edit in edits:
        kind, instance, *rest = edit
        if kind == "set":
            text = set_fields(text, instance, **rest[0])
        elif kind == "replace":
            text = replace(text, instance, rest[0])
        else:
            raise VariantError(f"unknown edit {kind}")
    return text


# RUNS
def base_text(base):
    """The committed schematic, or the one of an earlier commit."""
    if base == "committed":
        return SCHEMATIC.read_text()
    done = subprocess.run(["git", "show", f"{base}:channel/channel.spice"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise VariantError(f"no schematic at commit {base}: {done.stderr.strip()}")
    return done.stdout


def write(name, edits, base="committed"):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "channel.spice").write_text(apply(base_text(base), edits))
    (folder / "channel.toml").write_text(CONFIG.format(schematic=(folder / "channel.spice").relative_to(ROOT)))
    return folder


def logged(folder):
    """Figures echoed by every run under a signoff output folder, by run name."""
    runs = {}
    for log in sorted(folder.glob("*/*/run.log")):
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            match = VALUE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        runs[log.parent.name] = values
    if not runs:
        raise VariantError(f"{folder}: no runs")
    return runs


def sim(folder, bench, corners, extra=()):
    out = folder / f"out_{bench}_{corners.replace(',', '_')}"
    command = ["signoff", "sim", str((folder / "channel.toml").relative_to(ROOT)), bench, "--schematic",
               "--corner", corners, "--out", str(out), *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits 1 when a row is missed, which a study run expects
    if done.returncode not in (0, 1) or "Not a sign-off" not in done.stdout:
        raise VariantError(f"{' '.join(command)}:\n{done.stdout}\n{done.stderr}")
    return logged(out / "spec")


def complete(runs, figures):
    """The runs, each of which must have printed every figure."""
    for run, values in runs.items():
        missing = [figure for figure in figures if figure not in values]
        if missing:
            raise VariantError(f"{run} printed no {', '.join(missing)}")
    return runs


def samples(folder, count=40, seed=None):
    extra = ["--samples", str(count)] + (["--seed", str(seed)] if seed is not None else [])
    runs = complete(sim(folder, "match", "tt", extra), FIGURES)
    return [runs[run] for run in sorted(runs, key=lambda run: int(run.rsplit("_", 1)[1]))]


def summary(values):
    if len(values) < 2:
        raise VariantError(f"{len(values)} samples are too few for a spread")
    columns = {figure: [value[figure] for value in values] for figure in FIGURES}
    peaking, gain, back, threshold = (columns[figure] for figure in FIGURES)
    return {
        "gain_sigma_pct": 100 * statistics.stdev(gain) / statistics.mean(gain),
        "gain_least": min(gain),
        "peaking_sigma_ns": statistics.stdev(peaking),
        "peaking_sigma_pct": 100 * statistics.stdev(peaking) / statistics.mean(peaking),
        "peaking_range": (min(peaking), max(peaking)),
        "return_worst": max(back),
        "return_over": sum(value > 2 for value in back),
        "threshold_spread": statistics.stdev(threshold) / statistics.mean(threshold),
    }


POINT_FIGURES = ("peaking_ns", "gain_uv_per_e", "return_pct", "op_vdd_na", "base4", "peak4", "above4", "below4")


def nominal(folder):
    runs = complete(sim(folder, "pulse", "tt,ss,ff"), POINT_FIGURES)
    return {run: dict({key: values.get(key) for key in ("peaking_ns", "gain_uv_per_e", "return_pct", "op_vdd_na")},
                      signed=signed_return(values)) for run, values in runs.items()}


def report(name, base, edits, count=40, points=True):
    folder = write(name, edits, base)
    lines = [f"## {name}"]
    if count:
        figures = summary(samples(folder, count))
        lines.append(
            f"- {count} samples: gain sigma {figures['gain_sigma_pct']:.2f} % (least {figures['gain_least']:.1f} "
            f"uV/e-), peaking sigma {figures['peaking_sigma_ns']:.2f} ns ({figures['peaking_sigma_pct']:.2f} %, "
            f"{figures['peaking_range'][0]:.1f} to {figures['peaking_range'][1]:.1f} ns), return worst "
            f"{figures['return_worst']:.2f} % with {figures['return_over']} over 2 %, threshold peak spread "
            f"{figures['threshold_spread']:.4f}")
    if points:
        lines.append("| Point | Peaking | Gain | Return | Signed | VDD current |")
        lines.append("| --- | --- | --- | --- | --- | --- |")
        for run, values in sorted(nominal(folder).items()):
            lines.append(f"| {run} | {values['peaking_ns']:.1f} ns | {values['gain_uv_per_e']:.1f} uV/e- | "
                         f"{values['return_pct']:.2f} % | {values['signed']:+.2f} % | {values['op_vdd_na']:.0f} nA |")
    return "\n".join(lines)


def main(argv=None):
    from study.matching import sets
    parser = argparse.ArgumentParser(prog="python3 -m study.matching.variant")
    parser.add_argument("names", nargs="+", help="size sets of study/matching/sets.py")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--no-points", action="store_true")
    args = parser.parse_args(argv)
    for name in args.names:
        if name not in sets.SETS:
            raise SystemExit(f"variant: no size set {name}")
        base, edits = sets.SETS[name]
        print(report(name, base, edits, args.samples, not args.no_points), flush=True)



# SENSITIVITY OF THE RETURN TO THE POLE-ZERO RATIO
def signed_return(values):
    """The larger excursion after the 4000 e- pulse with its sign, as a share of its height in %."""
    over, under = values["above4"] - values["base4"], values["below4"] - values["base4"]
    excursion = over if abs(over) >= abs(under) else under
    return 100 * excursion / (values["peak4"] - values["base4"])


def slope(returns, copies):
    """Return per percent of Mpz to Mf ratio from N - 1, N and N + 1 copies, by the centred difference."""
    low, high = returns[copies - 1], returns[copies + 1]
    return (high - low) / (2 * 100 / copies)


def sensitivity_k(name, base, edits, copies):
    returns = {}
    for count in (copies - 1, copies, copies + 1):
        folder = write(f"{name}_n{count}", edits + [("set", "XMpz", {"copies": count})], base)
        runs = complete(sim(folder, "match", "tt", ["--samples", "0"]), ("base4", "peak4", "above4", "below4"))
        (values,) = runs.values()
        returns[count] = signed_return(values)
    return returns, slope(returns, copies)


if __name__ == "__main__":
    sys.exit(main())


# FINGERS AS AN EXTRACTION LISTS THEM
def expand(text):
    """The netlist with every transistor of m copies written as m instances of one finger each."""
    lines = []
    for line in text.splitlines():
        if not line.startswith("XM"):
            lines.append(line)
            continue
        copies = re.findall(r" m=(\S+)", line)
        mult = re.findall(r" mult=(\S+)", line)
        if len(copies) != 1 or mult != copies or not copies[0].isdigit():
            raise VariantError(f"cannot expand: {line}")
        name, rest = line.split(" ", 1)
        rest = re.sub(r" mult=\S+", " mult=1", re.sub(r" m=\S+", " m=1", rest))
        count = int(copies[0])
        lines += [f"{name}{'' if count == 1 else '_' + str(index)} {rest}" for index in range(1, count + 1)]
    return "\n".join(lines) + "\n"


# SLOW BIAS NODES
NODE_CONFIG = CONFIG + '''
[[bench]]
name = "nodes"
deck = "study/matching/nodes.sp"
'''


def node_capacitance(node, base="committed"):
    """Capacitance of one node of the channel at tt, 27 C and ss, -20 C, from a 1 A AC probe."""
    text = base_text(base)
    if not re.search(rf"^X\S* .*\b{re.escape(node)}\b", text, re.M):
        raise VariantError(f"no device on node {node}")
    probe = f"Vprobe probed {node} 0\nIprobe VSS probed AC 1\n.ends rin_channel"
    folder = OUT / f"node_{node}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "channel.spice").write_text(text.replace(".ends rin_channel", probe))
    (folder / "channel.toml").write_text(NODE_CONFIG.format(schematic=(folder / "channel.spice").relative_to(ROOT)))
    runs = complete(sim(folder, "nodes", "tt,ss", ["--at", "temp=27,-20"]), ("c_1mhz_ff", "g_1mhz_ns"))
    return {run: values["c_1mhz_ff"] for run, values in runs.items()}
