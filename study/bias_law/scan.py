import argparse
import copy
import itertools
import sys
from concurrent.futures import ProcessPoolExecutor

from rinprim.channel import model, sizing


class NoLcapy:
    gain = peaking = 0.0


def changed(design, change):
    """A copy of the design with each dotted key set. Only keys that the design already holds can be set."""
    design = copy.deepcopy(design)
    for key, value in change.items():
        target = design
        *path, last = key.split(".")
        for part in path:
            if not isinstance(target, dict) or part not in target:
                raise sizing.DesignError(f"{key}: the design has no {part}")
            target = target[part]
        if not isinstance(target, dict) or last not in target:
            raise sizing.DesignError(f"{key}: the design has no {last}")
        target[last] = value
    finger = design["devices"]["shaper_finger"]
    design["devices"]["shaper_load"]["current"] = finger["current"] * finger["fingers"]
    design["devices"]["preamp_load"]["current"] = design["devices"]["preamp_input"]["current"]
    return design


def figures(change):
    design = changed(sizing.load_design(sizing.ROOT / sizing.DESIGN), change)
    rows, points = sizing.load_limits(sizing.ROOT / sizing.LIMITS)
    reference = model.reference
    model.reference = lambda *arguments: NoLcapy
    try:
        design, values = sizing.estimate(design, sizing.Table(sizing.ROOT / sizing.TABLES), points)
    except sizing.DesignError as error:
        return change, str(error)
    finally:
        model.reference = reference
    by = {entry["point"]: entry for entry in values}
    peaking = [entry["peaking"] * 1e9 for entry in values]
    hot = by[("ss", 85)]
    return change, {
        "peaking": (min(peaking), max(peaking)),
        "gain": min(entry["gain"] for entry in values) * 1e6,
        "enc": max(entry["enc"] for entry in values),
        "return": max(entry["return"] for entry in values) * 100,
        "supply": max(entry["active_current"] for entry in values) * 1e6,
        "gate": min(entry["gate_headroom"] for entry in values),
        "threshold": (min(entry["threshold_e"] for entry in values), max(entry["threshold_e"] for entry in values)),
        "floor": min(entry["threshold_floor"] for entry in values),
        "rise55": hot["gain"] * 1e6 - hot["threshold_mv"] - 55,
        "ith": max(design["_ith"].values()) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("grid", nargs="+", help="KEY=V1,V2,... with a dotted key into design.yaml")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    keys, choices = [], []
    for item in args.grid:
        key, _, values = item.partition("=")
        try:
            choices.append([float(value) for value in values.split(",")])
        except ValueError:
            parser.error(f"{item}: give KEY=V1,V2,... with numbers")
        keys.append(key)
    changes = [dict(zip(keys, combination)) for combination in itertools.product(*choices)]
    try:
        changed(sizing.load_design(sizing.ROOT / sizing.DESIGN), changes[0])
    except sizing.DesignError as error:
        parser.error(str(error))
    print("| " + " | ".join(keys) + " | Peaking ns | Least gain | ENC | Return % | Supply uA | Gate V | "
          "Threshold e- | Floor e- | ss 85 C peak less threshold and 55 mV | Largest ITH nA |")
    with ProcessPoolExecutor(args.jobs) as pool:
        for change, result in pool.map(figures, changes):
            head = " | ".join(f"{value:g}" for value in change.values())
            if isinstance(result, str):
                print(f"| {head} | {result} |")
                continue
            print(f"| {head} | {result['peaking'][0]:.1f} to {result['peaking'][1]:.1f} | {result['gain']:.1f} | "
                  f"{result['enc']:.1f} | {result['return']:.2f} | {result['supply']:.3f} | {result['gate']:.3f} | "
                  f"{result['threshold'][0]:.0f} to {result['threshold'][1]:.0f} | {result['floor']:.0f} | "
                  f"{result['rise55']:+.1f} mV | {result['ith']:.1f} |")
            sys.stdout.flush()


if __name__ == "__main__":
    main()
