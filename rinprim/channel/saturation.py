import argparse
import math
import re
import sys
from pathlib import Path

from .characterise import CharacteriseError, read_limits

# The pulse deck prints, for each device, its least drain-source voltage over saturation voltage over the
# operating point and both pulses. In weak inversion the kit's saturation voltage is about 1.5 Ut, so 50 mV
# more puts the drain some four thermal voltages above the source.
LIMIT_MV = 50.0
DEVICES = ("in", "preload", "f", "pz", "shaper", "shload", "outfeed", "rfssink",
           "toload", "todivider", "tosink", "tocopy", "tofeedback", "toreplica", "stand", "d1", "d2", "c", "cp1", "cp2")
LINE = re.compile(r"^sat_(\w+)_mv = (\S+)\s*$")


class SaturationError(Exception):
    pass


def read_log(path):
    """Margin in mV of every device from one run log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SaturationError(f"{path}: {error.strerror or error}") from None

    margins = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("sat_"):
            continue
        match = LINE.match(line)
        if not match:
            raise SaturationError(f"{path}:{number}: unreadable line {line!r}")
        device, value = match.groups()
        if device not in DEVICES:
            raise SaturationError(f"{path}:{number}: unknown device {device}")
        if device in margins:
            raise SaturationError(f"{path}:{number}: {device} printed twice")
        try:
            margin = float(value)
        except ValueError:
            raise SaturationError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(margin):
            raise SaturationError(f"{path}:{number}: {device} is {value}")
        margins[device] = margin

    missing = [device for device in DEVICES if device not in margins]
    if missing:
        raise SaturationError(f"{path}: no margin for {', '.join(missing)}")
    return margins


def point_folder(corner, temp):
    return f"{corner}_temp_{temp:g}"


def read_runs(folder, points):
    """Margins of every expected (corner, temperature) point of a pulse deck's run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SaturationError(f"{folder}: no run folder; run signoff on the channel first")
    return {point: read_log(folder / point_folder(*point) / "run.log") for point in points}


def worst(runs):
    """Least margin of all runs, with its point and device."""
    if not runs:
        raise SaturationError("no runs to judge")
    return min(((margin, point, device) for point, margins in runs.items() for device, margin in margins.items()),
               key=lambda entry: entry[0])


def least_by_device(runs):
    return {device: min(((margins[device], point) for point, margins in runs.items()), key=lambda entry: entry[0])
            for device in DEVICES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rinprim.channel.saturation", description="Saturation margins of the channel's signal path, read from the pulse deck's runs.")
    parser.add_argument("folder", help="pulse deck runs, build/signoff/channel/spec/pulse")
    parser.add_argument("--limits", default="signoff/channel.limits.toml")
    args = parser.parse_args(argv)

    try:
        corners, temps = read_limits(args.limits)
        runs = read_runs(args.folder, [(corner["name"], temp) for corner in corners for temp in temps])
    except (CharacteriseError, SaturationError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1

    print("| Device | Least margin | Point |")
    print("| --- | --- | --- |")
    for device, (margin, point) in least_by_device(runs).items():
        print(f"| {device} | {margin:.1f} mV | {point[0]}, {point[1]:g} C |")
    margin, point, device = worst(runs)
    if margin < LIMIT_MV:
        print(f"saturation: {device} has {margin:.1f} mV at {point[0]}, {point[1]:g} C, under {LIMIT_MV:g} mV",
              file=sys.stderr)
        return 1
    print(f"saturation: every device at least {LIMIT_MV:g} mV, least {margin:.1f} mV ({device}, {point[0]}, "
          f"{point[1]:g} C)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
