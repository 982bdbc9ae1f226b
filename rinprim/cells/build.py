import os
import shutil
from pathlib import Path

from . import params
from .capacitors import (draw_mim, draw_mom, magic_tech, mim_coefficients, mim_parameters, mim_value, mom_value,
                         sidewall_coefficients)
from .cell import Cell
from .devices import draw_mos
from .lef import write_lefs
from .netlist import subckt
from .pairs import draw_mirror, draw_pair, mirror_fingers
from .resistors import draw_resistor
from .route import Placement, routed_cell
from .rings import draw_ring

BODY = {"nfet": ("ptap", "VSS"), "pfet": ("nwell", "VDD")}
VIEWS = (("gds", "gds"), ("spice", "spice"), ("lef", "lef"))


def draw_routed(values, library):
    """Place the primitives that a routed set names, from the other sets of the build, and join them."""
    placements, drawn = [], {}
    for instance, name, x, y in values["place"]:
        if name not in library:
            raise params.ParamError("-", values["cell"], "place", f"{instance}: no swept cell {name}")
        if library[name]["family"] == "routed":
            raise params.ParamError("-", values["cell"], "place", f"{instance}: {name} is itself a routed cell")
        if name not in drawn:
            drawn[name] = draw(library[name])
        placements.append(Placement(instance, drawn[name], x, y))
    return routed_cell(values["cell"], placements, values["nets"])


def draw(values, library=None):
    if values["family"] == "routed":
        return draw_routed(values, library or {})
    cell = Cell(values["cell"])
    if values["family"] == "capacitors":
        if values["kind"] == "mim":
            draw_mim(cell, values["w"], values["l"])
            area, bias = mim_coefficients(mim_parameters())
            cell.notes.append(f"kit value {mim_value(values['w'] / 1000, values['l'] / 1000, area, bias):.4f} fF "
                              "at the nominal corner")
        else:
            draw_mom(cell, values)
            cell.notes.append(f"expected {mom_value(values, sidewall_coefficients(magic_tech())):.4f} fF "
                              "from A to B, from the kit's Magic sidewall coefficients (no element: "
                              "Magic extracts none)")
        return cell
    kind = values["device"]
    ring, body = BODY[kind]
    if values["family"] == "resistors":
        bulk = body if kind == "nfet" else "BULK"
        draw_resistor(cell, kind, values["w"], values["l"], params.resistor_units(values["l"]), ("A", "G", "B", bulk))
        draw_ring(cell, ring, bulk)
        return cell
    if values["family"] == "devices":
        draw_mos(cell, kind, values["w"], values["l"], values["nf"], values["dummies"], nets=("D", "G", "S", body))
    elif values["family"] == "pairs":
        draw_pair(cell, kind, values["w"], values["l"], values["fingers"], values["pattern"], body)
    else:
        draw_mirror(cell, kind, values["w"], values["l"], *mirror_fingers(values), body)
    draw_ring(cell, ring, body)
    return cell


def build(paths, out, only=None):
    """Check every case file first, so that a bad one leaves every output untouched."""
    sets = [(path, values) for path in paths for values in params.load(path)]
    seen = {}
    for path, values in sets:
        if values["cell"] in seen:
            raise params.ParamError(path, values["cell"], "cell", f"the name is used in {seen[values['cell']]} too")
        seen[values["cell"]] = path
    chosen = [(path, values) for path, values in sets if not only or values["cell"] in only]
    library = {values["cell"]: values for path, values in sets}

    # STAGE EVERY CELL
    # Nothing is placed until every cell of the build has its three views. A
    # draw or LEF failure then leaves the old outputs as they were.
    out = Path(out)
    staging = out / ".staging"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    try:
        jobs = []
        for path, values in chosen:
            name = values["cell"]
            cell = draw(values, library)
            cell.write_gds(staging / f"{name}.gds")
            (staging / f"{name}.spice").write_text(subckt(cell, Path(path).as_posix()))
            jobs.append((name, staging / f"{name}.gds", staging / f"{name}.lef"))
        write_lefs(jobs)

        # PLACE THE VIEWS
        for folder, suffix in VIEWS:
            (out / folder).mkdir(parents=True, exist_ok=True)
        for name, gds, lef in jobs:
            for folder, suffix in VIEWS:
                os.replace(staging / f"{name}.{suffix}", out / folder / f"{name}.{suffix}")
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return [name for name, gds, lef in jobs]
