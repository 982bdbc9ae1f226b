"""Size sets tried on the schematic, each a base schematic and a list of edits."""

LANDED = "85dc1b2"                  # preamplifier and shaper schematic before this study
HUGE = 10000                        # mult alone, which takes a device out of the mismatch
SHARED = {"ad": 0.0755, "pd": 0.78, "as": 0.0755, "ps": 0.78}   # diffusion shared by two fingers, half to each


# SERIES STACKS OF UNITS
# A stack of S units with a shared gate carries the current of one unit of S times the
# length, so P stacks of S give P / S units' current from P S units' area. Parallel stacks
# share their middle nodes.
def stack(name, drain, gate, source, bulk, device, w, l, parallel, series):
    """Units named from the drain down, so that the unit on the drain keeps the device's name."""
    nodes = [drain] + [f"{name.lower()}_{index}" for index in range(1, series)] + [source]
    names = [name] + [f"{name}{index}" for index in range(2, series + 1)]
    return [f"{names[index]} {nodes[index]} {gate} {nodes[index + 1]} {bulk} sky130_fd_pr__{device}_g5v0d10v5 "
            f"w={w} l={l} nf=1 mult={parallel} m={parallel}" for index in range(series)]


def unmatched(*devices):
    return [("set", device, {"mult": HUGE}) for device in devices]


# GROUPS TAKEN OUT OF THE MISMATCH
# mult alone divides only the mismatch term of the kit's models, so these runs change no
# nominal figure and cost no area. No size is taken from them.
MF_GROUP = ("XMf", "XMpz", "XMreplica")
MRFS_GROUP = ("XMrfs", "XMrfsrep")
SINK_GROUP = ("XMdivider", "XMtosink", "XMsink", "XMrfssink", "XMtofeedback")
OUT_GROUP = ("XMoutrep", "XMoutfeed", "XMs")
LOAD_GROUP = ("XMloadbias", "XMref", "XMtoload")

SETS = {
    "landed": (LANDED, []),
    "landed_without_mf": (LANDED, unmatched(*MF_GROUP)),
    "landed_without_mrfs": (LANDED, unmatched(*MRFS_GROUP)),
    "landed_without_sink": (LANDED, unmatched(*SINK_GROUP)),
    "landed_without_out": (LANDED, unmatched(*OUT_GROUP)),
    "landed_without_three": (LANDED, unmatched(*MRFS_GROUP, *SINK_GROUP, *OUT_GROUP)),
    "landed_without_load": (LANDED, unmatched(*LOAD_GROUP)),
    "landed_without_four": (LANDED, unmatched(*MRFS_GROUP, *SINK_GROUP, *OUT_GROUP, *LOAD_GROUP)),
}

# MRFS AND ITS REPLICA
SETS["mrfs_l8"] = (LANDED, [("set", "XMrfs", dict(l=8, copies=4, **SHARED)),
                            ("set", "XMrfsrep", dict(l=8, copies=4))])
SETS["mrfs_l4"] = (LANDED, [("set", "XMrfs", dict(l=4, copies=2, **SHARED)),
                            ("set", "XMrfsrep", dict(l=4, copies=2))])
SETS["mrfs_k4"] = (LANDED, [("set", "XMrfs", dict(copies=4, **SHARED)), ("set", "XMrfsrep", dict(copies=16)),
                            ("set", "XMrfssink", dict(copies=4))])
SETS["mrfs_k8"] = (LANDED, [("set", "XMrfs", dict(copies=8, **SHARED)), ("set", "XMrfsrep", dict(copies=32)),
                            ("set", "XMrfssink", dict(copies=4))])

# MRFS SINK STRAIGHT FROM THE IBIAS REFERENCE
# The reference doubles to eight fingers of 2.19 nA at 27 C. The MRfs replica sink is one
# such finger, and the load and divider branches take twice their fingers.
DIRECT = [
    ("set", "XMref", dict(copies=8)),
    ("set", "XMtoload", dict(copies=8)),
    ("set", "XMtodivider", dict(copies=2)),
    ("replace", "XMrfssink", ["XMrfssink mrfs_gate IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=1 m=1"]),
]
K4 = [("set", "XMrfs", dict(copies=4, **SHARED)), ("set", "XMrfsrep", dict(copies=14))]
K8 = [("set", "XMrfs", dict(copies=8, **SHARED)), ("set", "XMrfsrep", dict(copies=28))]
LOAD2 = [("set", "XMtoload", dict(copies=16)), ("set", "XMloadbias", dict(copies=2))]
LOAD4 = [("set", "XMtoload", dict(copies=32)), ("set", "XMloadbias", dict(copies=4))]
SHAPER8 = [("set", "XMs", dict(copies=8)), ("set", "XMoutrep", dict(copies=2))]
SMALL_PLATES = [("set", "XCfs", dict(w=1, l=1)), ("set", "XCout", dict(w=1, l=1))]

SETS["direct_k4"] = (LANDED, DIRECT + K4)
SETS["direct_k4_load2"] = (LANDED, DIRECT + K4 + LOAD2)
SETS["direct_k8_load2"] = (LANDED, DIRECT + K8 + LOAD2)
SETS["direct_k8_load2_shaper8"] = (LANDED, DIRECT + K8 + LOAD2 + SHAPER8)
SETS["direct_k8_load4_shaper8"] = (LANDED, DIRECT + K8 + LOAD4 + SHAPER8)
SETS["direct_k8_load4_shaper8_plates"] = (LANDED, DIRECT + K8 + LOAD4 + SHAPER8 + SMALL_PLATES)
SETS["direct_k8_load1_shaper8_plates"] = (LANDED, DIRECT + K8 + SHAPER8 + SMALL_PLATES)

# STACKED MIRRORS
SINK_STACK = [("replace", "XMrfssink", stack("XMrfssink", "mrfs_gate", "IBIAS", "VSS", "VSS", "nfet", 1, 4, 2, 2))]
LOAD_STACK2 = [("replace", "XMloadbias", stack("XMloadbias", "load_bias", "load_bias", "VDD", "VDD", "pfet", 0.42, 8,
                                              2, 2))]
LOAD_STACK3 = [("replace", "XMloadbias", stack("XMloadbias", "load_bias", "load_bias", "VDD", "VDD", "pfet", 0.42, 8,
                                              3, 3))]
REFERENCE16 = [("set", "XMref", dict(copies=16)), ("set", "XMtoload", dict(copies=16)),
               ("set", "XMtodivider", dict(copies=4)),
               ("set", "XMrfssink", dict(copies=4)), ("set", "XMrfssink2", dict(copies=4))]
STACKED = DIRECT + K8 + SHAPER8 + SMALL_PLATES + SINK_STACK

SETS["stacked_load2"] = (LANDED, STACKED + LOAD_STACK2)
SETS["stacked_load2_reference16"] = (LANDED, STACKED + LOAD_STACK2 + REFERENCE16)
STACKED16 = STACKED + LOAD_STACK3 + REFERENCE16 + [("set", "XMtoload", dict(copies=15))]
SETS["stacked_load3_replica30"] = (LANDED, STACKED16 + [("set", "XMrfsrep", dict(copies=30))])
SETS["stacked_load3_replica34"] = (LANDED, STACKED16 + [("set", "XMrfsrep", dict(copies=34))])
SETS["stacked_load3_k10"] = (LANDED, STACKED16 + [("set", "XMrfs", dict(copies=10, **SHARED)),
                                                  ("set", "XMrfsrep", dict(copies=44))])
SETS["stacked_load3_shaper12"] = (LANDED, STACKED16 + [("set", "XMrfsrep", dict(copies=34)),
                                                       ("set", "XMs", dict(copies=12)),
                                                       ("set", "XMoutrep", dict(copies=3))])

# ELEVEN COPIES
# The committed schematic is the set n11_cpz4.7, with its devices renamed.
for plate in (4.6, 4.7, 4.8):
    SETS[f"n11_cpz{plate}"] = (LANDED, STACKED16 + [("set", "XMpz", dict(copies=11)),
                                                   ("set", "XCpz", dict(w=plate, l=plate))])
SETS["n11_cpz4.7_shaper12"] = (LANDED, SETS["n11_cpz4.7"][1] + [("set", "XMs", dict(copies=12)),
                                                                ("set", "XMoutrep", dict(copies=3))])
SETS["n11_cpz4.7_k10"] = (LANDED, SETS["n11_cpz4.7"][1] + [("set", "XMrfs", dict(copies=10, **SHARED)),
                                                           ("set", "XMrfsrep", dict(copies=35))])

# RETURN ATTEMPTS ON THE COMMITTED SCHEMATIC
for units in (2, 4):
    SETS[f"mf{units}"] = ("committed", [("set", "XMf", dict(copies=units)), ("set", "XMpz", dict(copies=11 * units)),
                                        ("set", "XMreplica", dict(copies=units))])
SETS["committed"] = ("committed", [])
SETS["mf2_cpz4.6"] = ("committed", SETS["mf2"][1] + [("set", "XCpz", dict(w=4.6, l=4.6))])
SETS["short_cr"] = ("committed", [("set", "XMrfsrep", dict(copies=20)), ("set", "XMtoload", dict(copies=12))])
SETS["small_cf"] = ("committed", [("set", "XCf", dict(w=1, l=1)), ("set", "XCpz", dict(w=4.47, l=4.47))])

# PLANTED FAULTS ON THE COMMITTED SCHEMATIC
# The same edits as the patches in tests/faults, for their figures at every point.
SETS["fault_feedback_cap_doubled"] = ("committed", [("set", "XCf", dict(w=2.14))])
SETS["fault_resistor_width_x4"] = ("committed", [("set", "XMrfs", dict(w=1.68, ad=0.302, pd=2.04, **{"as": 0.302},
                                                                       ps=2.04))])
