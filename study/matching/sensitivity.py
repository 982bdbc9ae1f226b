"""Threshold-offset sensitivity of the match deck's figures, device by device, on the nominal circuit.

The kit's thick-oxide models draw mismatch in the threshold voltage alone, with a sigma of
A / sqrt(w l mult), so a gate offset of each instance in turn gives its share of every figure's spread."""
import argparse
import math
import re
import sys
from pathlib import Path

from study.matching import variant

AVT = {"nfet": 8.2e-3, "pfet": 12.0e-3}    # V um, sw_mm_vth0 of the kit's models_global.spice
STEP = 5e-3
DEVICE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(nfet|pfet)_g5v0d10v5 (.*)$")

def offsets(text):
    """The netlist with a gate source on every transistor, each stepped when sel equals its index."""
    devices, lines = [], []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, kind, rest = match.groups()
        fields = dict(field.split("=") for field in rest.split())
        index = len(devices) + 1
        devices.append((name, kind, float(fields["w"]), float(fields["l"]), float(fields.get("mult", 1))))
        inner = f"{name.lower()}_gate"
        lines.append(f"{name} {drain} {inner} {source} {bulk} sky130_fd_pr__{kind}_g5v0d10v5 {rest}")
        lines.append(f"V{name[1:]}_offset {inner} {gate} {{step*(sel=={index})}}")
    return "\n".join(lines) + "\n", devices


def deck():
    """The match deck with its peaking time interpolated where the slope of OUT crosses zero."""
    text = (variant.ROOT / "benches/match.sp").read_text()
    text = text.replace("tran 1n 16u\n", "tran 1n 16u\nlet slope = deriv(v(out))\n"
                        "meas tran tfine when slope=0 fall=1 from=0.25u to=2.2u\n")
    text = text.replace('echo "peaking_ns = $&peaking"',
                        'let fine = (tfine - 0.2u) * 1e9\necho "peaking_ns = $&fine"\n'
                        'let signed = (above4 - base4 + below4 - base4) * 100 / (peak4 - base4)\n'
                        'echo "signed_return_pct = $&signed"')
    return text


def run(name, base, edits, step=STEP):
    folder = variant.write(name, edits, base)
    text, devices = offsets((folder / "channel.spice").read_text())
    (folder / "channel.spice").write_text(text)
    (folder / "match.sp").write_text(deck().replace(".param ibias27", f".param step={step} selected={{sel}} ibias27"))
    config = (folder / "channel.toml").read_text().replace('deck = "benches/match.sp"',
                                                           f'deck = "{(folder / "match.sp").relative_to(variant.ROOT)}"')
    (folder / "channel.toml").write_text(config)
    selections = ",".join(str(index) for index in range(len(devices) + 1))
    runs = variant.sim(folder, "match", "tt", ["--samples", "0", "--at", f"sel={selections}"])
    by_index = {int(float(run.rsplit("_", 1)[1])): values for run, values in runs.items()}
    if sorted(by_index) != list(range(len(devices) + 1)):
        raise variant.VariantError(f"{name}: runs {sorted(by_index)} of {len(devices) + 1}")
    return devices, by_index


def table(devices, by_index, step=STEP):
    keys = ("peaking_ns", "gain_uv_per_e", "signed_return_pct", "threshold_peak_mv")
    base = by_index[0]
    rows, totals = [], {key: 0.0 for key in keys}
    for index, (name, kind, w, l, mult) in enumerate(devices, start=1):
        sigma = AVT[kind] / math.sqrt(w * l * mult)
        shares = {key: (by_index[index][key] - base[key]) / step * sigma for key in keys}
        for key in keys:
            totals[key] += shares[key] ** 2
        rows.append((name, kind, w, l, mult, sigma, shares))
    rows.sort(key=lambda row: -abs(row[6]["gain_uv_per_e"]) / base["gain_uv_per_e"]
              - abs(row[6]["peaking_ns"]) / base["peaking_ns"])
    lines = [f"Nominal: peaking {base['peaking_ns']:.2f} ns, gain {base['gain_uv_per_e']:.2f} uV/e-, "
             f"signed return {base['signed_return_pct']:.3f} %, threshold peak {base['threshold_peak_mv']:.2f} mV",
             "",
             "| Device | Type | w x l | mult | Sigma Vt | Peaking | Gain | Return | Threshold peak |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, kind, w, l, mult, sigma, shares in rows:
        lines.append(f"| {name} | {kind} | {w:g} x {l:g} | {mult:g} | {sigma * 1e3:.2f} mV | "
                     f"{shares['peaking_ns']:+.2f} ns | {100 * shares['gain_uv_per_e'] / base['gain_uv_per_e']:+.2f} % | "
                     f"{shares['signed_return_pct']:+.3f} % | "
                     f"{100 * shares['threshold_peak_mv'] / base['threshold_peak_mv']:+.2f} % |")
    lines.append(f"| Root sum of squares | | | | | {math.sqrt(totals['peaking_ns']):.2f} ns | "
                 f"{100 * math.sqrt(totals['gain_uv_per_e']) / base['gain_uv_per_e']:.2f} % | "
                 f"{math.sqrt(totals['signed_return_pct']):.3f} % | "
                 f"{100 * math.sqrt(totals['threshold_peak_mv']) / base['threshold_peak_mv']:.2f} % |")
    return "\n".join(lines)


def main(argv=None):
    from study.matching import sets
    parser = argparse.ArgumentParser(prog="python3 -m study.matching.sensitivity")
    parser.add_argument("name", help="a size set of study/matching/sets.py")
    parser.add_argument("--step", type=float, default=STEP, help="gate offset in V")
    args = parser.parse_args(argv)
    if args.name not in sets.SETS:
        raise SystemExit(f"sensitivity: no size set {args.name}")
    base, edits = sets.SETS[args.name]
    devices, by_index = run(f"{args.name}_sensitivity", base, edits, args.step)
    print(table(devices, by_index, args.step))


if __name__ == "__main__":
    sys.exit(main())
