"""Size sets tried on the schematic. Each is a list of edits of channel/channel.spice."""

HUGE = 10000                       # mult alone, which takes a device out of the mismatch
SHARED = {"ad": 0.0755, "pd": 0.78}   # a drain shared by two fingers, half to each

SETS = {
    "landed": [],
    "mrfs_l8": [
        ("set", "XMrfs", dict(l=8, copies=4, **SHARED)),
        ("set", "XMrfsrep", dict(l=8, copies=4)),
    ],
    "mrfs_l8_unshared": [
        ("set", "XMrfs", dict(l=8, copies=4)),
        ("set", "XMrfsrep", dict(l=8, copies=4)),
    ],
    "mrfs_l2x4": [
        ("set", "XMrfs", dict(copies=4, **SHARED)),
        ("set", "XMrfsrep", dict(copies=16)),
    ],
}
SETS["mrfs_l8_bigfilter"] = SETS["mrfs_l8"] + [("set", "XCrfsgate", dict(w=15, l=15))]
SETS["mrfs_l8_rep2"] = SETS["mrfs_l8"] + [("set", "XMrfsrep", dict(l=8, copies=2))]
SETS["mrfs_l4"] = [("set", "XMrfs", dict(l=4, copies=2, **SHARED)), ("set", "XMrfsrep", dict(l=4, copies=2))]
SETS["k8"] = [("set", "XMrfs", dict(copies=8, **SHARED)), ("set", "XMrfsrep", dict(copies=32)),
              ("set", "XMrfssink", dict(copies=4))]
SETS["k4"] = [("set", "XMrfs", dict(copies=4, **SHARED)), ("set", "XMrfsrep", dict(copies=16)),
              ("set", "XMrfssink", dict(copies=4))]

# MRFS SINK STRAIGHT FROM THE IBIAS REFERENCE
# The reference doubles to eight fingers, so every finger carries 2.19 nA at 27 C. The MRfs
# replica sink is one such finger, and the divider and load branches take twice their fingers.
DIRECT = [
    ("set", "XMref", dict(copies=8)),
    ("set", "XMtoload", dict(copies=8)),
    ("set", "XMtodivider", dict(copies=2)),
    ("set", "XMrfssink", dict(w=1, l=4, copies=1)),
    ("replace", "XMrfssink", ["XMrfssink mrfs_gate IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=1 m=1"]),
]
SETS["direct_k4"] = DIRECT + [("set", "XMrfs", dict(copies=4, **SHARED)), ("set", "XMrfsrep", dict(copies=14))]
SETS["direct_k4_d2"] = SETS["direct_k4"] + [("set", "XMtoload", dict(copies=16)),
                                            ("set", "XMloadbias", dict(copies=2))]
SETS["s3a"] = DIRECT + [("set", "XMrfs", dict(copies=8, **SHARED)), ("set", "XMrfsrep", dict(copies=28)),
                        ("set", "XMtoload", dict(copies=16)), ("set", "XMloadbias", dict(copies=2))]
SETS["s3b"] = SETS["s3a"] + [("set", "XMs", dict(copies=8)), ("set", "XMoutrep", dict(copies=2))]
SETS["s3c"] = SETS["s3b"] + [("set", "XMtoload", dict(copies=32)), ("set", "XMloadbias", dict(copies=4))]
SETS["t1"] = SETS["s3c"] + [("set", "XCfs", dict(w=1, l=1))]
SETS["t2"] = SETS["t1"] + [("set", "XCout", dict(w=1.6, l=1.6))]
SETS["t3"] = SETS["t1"] + [("set", "XCout", dict(w=1, l=1))]
SETS["t4"] = SETS["s3c"] + [("set", "XCout", dict(w=1.6, l=1.6))]
SETS["t3_bypass"] = SETS["t3"] + [("replace", "XMloadbias", [
    "XMloadbias load_bias load_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=4 m=4",
    "XCloadbias load_bias VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1"])]
SETS["t3_d1"] = SETS["t3"] + [("set", "XMtoload", dict(copies=8)), ("set", "XMloadbias", dict(copies=1))]
SETS["t3_ibias_cap"] = SETS["t3"] + [("replace", "XMref", [
    "XMref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=8 m=8",
    "XCref IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1"])]
SETS["diag_toload8"] = SETS["t3"] + [("replace", "XMtoload", [
    "XMtoload load_bias IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=8 m=8",
    "Idiag load_bias VSS 46n"])]
SETS["diag_lb1"] = SETS["t3_d1"] + [("replace", "XMloadbias", [
    "XMloadbias load_bias load_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=1 m=1",
    "XMloadx load_bias VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=3 m=3"])]
for plate in (4.4, 4.6, 4.7):
    SETS[f"t3_cpz{plate}"] = SETS["t3"] + [("set", "XCpz", dict(w=plate, l=plate))]
for copies in (9, 11):
    SETS[f"t3_n{copies}"] = SETS["t3"] + [("set", "XMpz", dict(copies=copies))]

# SERIES STACKS OF UNITS
# A stack of two units with a shared gate carries the current of one unit of twice the
# length, so two stacks of two give one unit's current from four units' area.
def stack(name, drain, gate, source, bulk, device, w, l, parallel, prefix):
    middle = f"{prefix}_mid"
    return [
        f"{name}a {middle} {gate} {source} {bulk} sky130_fd_pr__{device}_g5v0d10v5 w={w} l={l} nf=1 mult={parallel} m={parallel}",
        f"{name}b {drain} {gate} {middle} {bulk} sky130_fd_pr__{device}_g5v0d10v5 w={w} l={l} nf=1 mult={parallel} m={parallel}",
    ]


LOAD_STACK = [("replace", "XMloadbias", stack("XMloadbias", "load_bias", "load_bias", "VDD", "VDD", "pfet", 0.42, 8, 2,
                                             "load_bias"))]
SINK_STACK = [("replace", "XMrfssink", stack("XMrfssink", "mrfs_gate", "IBIAS", "VSS", "VSS", "nfet", 1, 4, 2, "rfs_sink"))]
SETS["s5a"] = SETS["t3_d1"] + LOAD_STACK + SINK_STACK
SETS["s5b"] = SETS["s5a"] + [
    ("set", "XMref", dict(copies=16)), ("set", "XMtoload", dict(copies=16)), ("set", "XMtodivider", dict(copies=4)),
    ("replace", "XMrfssinka", [f"XMrfssinka rfs_sink_mid IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=4 m=4"]),
    ("replace", "XMrfssinkb", [f"XMrfssinkb mrfs_gate IBIAS rfs_sink_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=4 m=4"]),
]


def stack3(name, drain, gate, source, bulk, device, w, l, parallel, prefix):
    return [
        f"{name}a {prefix}_top {gate} {source} {bulk} sky130_fd_pr__{device}_g5v0d10v5 w={w} l={l} nf=1 mult={parallel} m={parallel}",
        f"{name}b {prefix}_mid {gate} {prefix}_top {bulk} sky130_fd_pr__{device}_g5v0d10v5 w={w} l={l} nf=1 mult={parallel} m={parallel}",
        f"{name}c {drain} {gate} {prefix}_mid {bulk} sky130_fd_pr__{device}_g5v0d10v5 w={w} l={l} nf=1 mult={parallel} m={parallel}",
    ]


LOAD_STACK3 = [("replace", "XMloadbiasb", []),
               ("replace", "XMloadbiasa", stack3("XMloadbias", "load_bias", "load_bias", "VDD", "VDD", "pfet", 0.42, 8, 3,
                                                 "load_bias"))]
SETS["s6"] = SETS["s5b"] + LOAD_STACK3 + [("set", "XMtoload", dict(copies=15)), ("set", "XMrfsrep", dict(copies=30))]
SETS["s6_m28"] = SETS["s5b"] + LOAD_STACK3 + [("set", "XMtoload", dict(copies=15))]
SETS["s7a"] = SETS["s6"] + [("set", "XMrfsrep", dict(copies=34))]
SETS["s7b"] = SETS["s6"] + [("set", "XMrfs", dict(copies=10)), ("set", "XMrfsrep", dict(copies=44))]
SETS["s7c"] = SETS["s7a"] + [("set", "XMs", dict(copies=12)), ("set", "XMoutrep", dict(copies=3))]
SETS["s7a_cpz4.45"] = SETS["s7a"] + [("set", "XCpz", dict(w=4.45, l=4.45))]
SETS["s7a_stand4"] = SETS["s7a"] + [
    ("replace", "XMstand5", []), ("replace", "XMstand6", []), ("replace", "XMstand7", []), ("replace", "XMstand8", []),
    ("replace", "XMstand4", ["XMstand4 IN feedback_divider standing3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1"])]
SETS["s7a_cout0"] = SETS["s7a"] + [("replace", "XCout", [])]
for plate in (4.6, 4.7, 4.8):
    SETS[f"s8_cpz{plate}"] = SETS["s7a"] + [("set", "XMrfsrep", dict(copies=28)), ("set", "XMpz", dict(copies=11)),
                                            ("set", "XCpz", dict(w=plate, l=plate))]
SETS["s9b"] = SETS["s8_cpz4.7"] + [("set", "XMs", dict(copies=12)), ("set", "XMoutrep", dict(copies=3))]
SETS["s9c"] = SETS["s8_cpz4.7"] + [("set", "XMrfs", dict(copies=10)), ("set", "XMrfsrep", dict(copies=35))]
for units in (2, 4):
    SETS[f"s8_mf{units}"] = SETS["s8_cpz4.7"] + [("set", "XMf", dict(copies=units)),
                                                 ("set", "XMpz", dict(copies=11 * units)),
                                                 ("set", "XMreplica", dict(copies=units))]
