import argparse
import sys
import tomllib
from pathlib import Path

from .calibrate import CalibrationError, read_figures, read_table
from .saturation import point_folder

SUPPLY = 3.3
LOW_V = 0.1 * SUPPLY      # DOUT at zero charge at most
HIGH_V = 0.9 * SUPPLY     # DOUT during the 1000 e- pulse at least
ITH_TOLERANCE = 0.005     # share of the table's ITH that a sample's pin current may differ by


class DiscriminatorError(Exception):
    pass


# DOUT AT EVERY POINT
def dout_faults(runs):
    """Points where DOUT is not low at zero charge or not high at 1000 e-."""
    found = []
    for point, figures in runs.items():
        if figures["dout_zero_v"] > LOW_V:
            found.append(f"{point[0]}, {point[1]:g} C: DOUT {figures['dout_zero_v']:.3g} V at zero charge")
        if figures["dout_1000_v"] < HIGH_V:
            found.append(f"{point[0]}, {point[1]:g} C: DOUT {figures['dout_1000_v']:.3g} V at 1000 e-")
    return found


def read_pulse_runs(folder, points):
    folder = Path(folder)
    if not folder.is_dir():
        raise DiscriminatorError(f"{folder}: no run folder; run signoff on the channel first")
    return {point: read_figures(folder / point_folder(*point) / "run.log", ("dout_zero_v", "dout_1000_v"))
            for point in points}


# ONE ITH IN EVERY SAMPLE
def read_offset_runs(folder, samples):
    folder = Path(folder)
    if not folder.is_dir():
        raise DiscriminatorError(f"{folder}: no run folder; run signoff on the channel first")
    logs = sorted(folder.glob("tt_sample_*/run.log"))
    if len(logs) != samples:
        raise DiscriminatorError(f"{folder}: {len(logs)} sample logs, expected {samples}")
    return {log.parent.name: read_figures(log, ("ith_na", "threshold_e"))["ith_na"] for log in logs}


def ith_faults(currents, table_na):
    """Samples whose ITH differs from the calibrated value of the typical corner."""
    return [f"{sample}: ITH {current:.4f} nA against {table_na:.4f} nA"
            for sample, current in sorted(currents.items())
            if abs(current - table_na) > ITH_TOLERANCE * table_na]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rinprim.channel.discriminator")
    parser.add_argument("spec", help="spec folder of a sign-off run of the channel")
    parser.add_argument("--limits", default="signoff/channel.limits.toml")
    parser.add_argument("--table", default="channel/ith.txt")
    args = parser.parse_args(argv)

    try:
        try:
            limits = tomllib.loads(Path(args.limits).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DiscriminatorError(f"{args.limits}: {error}") from None
        temps = sorted({temp for spec in limits.get("spec", []) if spec.get("figure", "").startswith("pulse.")
                        for temp in spec.get("at", {}).get("temp", [])})
        points = [(corner["name"], float(temp)) for corner in limits["corner"] for temp in temps]
        samples = [spec["samples"] for spec in limits["spec"] if spec.get("figure") == "offset.threshold_e"]
        if not points or len(samples) != 1:
            raise DiscriminatorError(f"{args.limits}: no pulse points or no threshold_sigma row")
        table = read_table(args.table)
        dout = dout_faults(read_pulse_runs(Path(args.spec) / "pulse", points))
        currents = read_offset_runs(Path(args.spec) / "offset", samples[0])
        ith = ith_faults(currents, table["tt"][0])
    except (DiscriminatorError, CalibrationError, KeyError, TypeError) as error:
        print(f"discriminator: {error}", file=sys.stderr)
        return 1

    if dout or ith:
        print("discriminator:\n  " + "\n  ".join(dout + ith), file=sys.stderr)
        return 1
    print(f"discriminator: DOUT low at zero charge and high at 1000 e- at {len(points)} points; "
          f"one ITH of {table['tt'][0]:.4f} nA in all {len(currents)} offset samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
