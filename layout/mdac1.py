"""Stage-1 MDAC core of valence-pipe: the kit's PCells placed in rows and wired on fixed tracks."""
import os
import sys
import tempfile

import gdstk

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path += [KIT + "/libs.tech/klayout/python", KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device table: kind, W (um), L (um), fingers, and the nets in the schematic's order.
# A resize is an edit here; the rows below then only move.
DEVICES = {
    "mdac1": {
        "mra": ("nmos", 4, 0.13, 1, "sa pse vcmi vss"),
        "mrb": ("nmos", 4, 0.13, 1, "sb pse vcmi vss"),
        "msn": ("nmos", 2, 0.13, 1, "outp ps outn vss"),
        "msp": ("pmos", 4, 0.13, 1, "outp psb outn vdd"),
        "mpa": ("pmos", 10, 0.13, 1, "csa upb vrefp vdd"),
        "mpb": ("pmos", 10, 0.13, 1, "csb dnb vrefp vdd"),
        "mna": ("nmos", 4, 0.13, 1, "csa dn vrefn vss"),
        "mnb": ("nmos", 4, 0.13, 1, "csb up vrefn vss"),
    },
    "bootstrap": {
        "msw": ("nmos", 40, 0.13, 2, "out gate in vss"),
        "cb": ("cmim", 14, 14, 1, "top bottom"),
        "mbot": ("nmos", 8, 0.13, 1, "bottom clkb vss vss"),
        "mtop": ("pmos", 2, 0.13, 1, "vdd gate top top"),
        "min": ("nmos", 6, 0.13, 1, "bottom gate in vss"),
        "mgate": ("pmos", 6, 0.13, 1, "gate ctl top top"),
        "mcup": ("pmos", 1, 0.13, 1, "ctl gate top top"),
        "mcdn": ("nmos", 2, 0.13, 1, "ctl clk series vss"),
        "mcarm": ("nmos", 2, 0.13, 1, "series armed bottom vss"),
        "map": ("pmos", 1, 0.13, 1, "armed clkb vdd vdd"),
        "man": ("nmos", 0.5, 0.13, 1, "armed clkb vss vss"),
        "mcfol": ("nmos", 1, 0.13, 1, "ctl gate bottom vss"),
        "mcoff": ("pmos", 4, 0.13, 1, "ctl clk vdd vdd"),
        "mdis1": ("nmos", 4, 0.13, 1, "gate vdd mid vss"),
        "mdis2": ("nmos", 4, 0.13, 1, "mid clkb vss vss"),
        "mhold": ("pmos", 1, 0.13, 1, "mid clkb vdd vdd"),
    },
    "ota1_core": {
        "mdiode": ("pmos", 20, 1, 2, "ibias ibias vdd vdd"),
        "mtail": ("pmos", 200, 1, 16, "tail ibias vdd vdd"),
        "mbiasn": ("pmos", 100, 1, 10, "vbn ibias vdd vdd"),
        "mrefn": ("pmos", 10, 1, 2, "vbc ibias vdd vdd"),
        "mrefr": ("pmos", 10, 1, 2, "vbr ibias vdd vdd"),
        "mbcm": ("pmos", 20, 1, 2, "vbcm ibias vdd vdd"),
        "mtopd": ("pmos", 30, 1, 3, "vtop vtop vdd vdd"),
        "mtopp": ("pmos", 240, 1, 20, "srcp vtop vdd vdd"),
        "mtopn": ("pmos", 240, 1, 20, "srcn vtop vdd vdd"),
        "minp": ("pmos", 100, 0.5, 8, "foldn inp tail vdd"),
        "minn": ("pmos", 100, 0.5, 8, "foldp inn tail vdd"),
        "mnref": ("nmos", 200, 2, 10, "nd vbn vss vss"),
        "mnrefc": ("nmos", 400, 0.5, 20, "vbn vbr nd vss"),
        "mtopr": ("nmos", 16.5, 2, 1, "vtop vbn vss vss"),
        "mrefp": ("nmos", 16.5, 2, 1, "vgp vbn vss vss"),
        "msinkp": ("nmos", 180, 2, 9, "foldp vbn vss vss"),
        "msinkn": ("nmos", 180, 2, 9, "foldn vbn vss vss"),
        "mcmp": ("nmos", 90, 1, 5, "foldp cmfb vss vss"),
        "mcmn": ("nmos", 90, 1, 5, "foldn cmfb vss vss"),
        "mvbcm": ("nmos", 20, 1, 1, "vd vbcm vss vss"),
        "mvbcmc": ("nmos", 80, 0.5, 4, "vbcm vbr vd vss"),
        "mncp": ("nmos", 160, 0.5, 8, "outp gnp foldp vss"),
        "mncn": ("nmos", 160, 0.5, 8, "outn gnn foldn vss"),
        "mpcp": ("pmos", 240, 0.5, 20, "outp gpp srcp vdd"),
        "mpcn": ("pmos", 240, 0.5, 20, "outn gpn srcn vdd"),
        "mgn": ("pmos", 10, 1, 2, "vgn ibias vdd vdd"),
        "mrnt": ("nmos", 40, 0.5, 2, "vgn vgn vrn vss"),
        "mrnb": ("nmos", 5, 1.5, 1, "vrn vgn vss vss"),
        "mrpt": ("pmos", 120, 0.5, 10, "vgp vgp vrp vdd"),
        "mrpb": ("pmos", 50, 1, 5, "vrp vgp vdd vdd"),
        "rrefc": ("rppd", 0.5, 38, 1, "vrc vss vss"),
        "mvbc": ("nmos", 20, 1, 2, "vbc vbc vrc vss"),
        "mvbr": ("nmos", 40, 0.5, 2, "vbr vbr vrr vss"),
        "mrrb": ("nmos", 5, 1.5, 1, "vrr vbr vss vss"),
    },
    "ota1_boostn": {
        "mt": ("pmos", 20, 1, 2, "tail vbp vdd vdd"),
        "ma": ("pmos", 20, 1, 2, "m ref tail vdd"),
        "mb": ("pmos", 20, 1, 2, "out in tail vdd"),
        "mna": ("nmos", 20, 2, 1, "ma m vss vss"),
        "mnb": ("nmos", 20, 2, 1, "mb m vss vss"),
        "mca": ("nmos", 10, 0.5, 1, "m vbc ma vss"),
        "mcb": ("nmos", 10, 0.5, 1, "out vbc mb vss"),
        "cc": ("cmim", 8.09, 8.09, 1, "out vss"),
    },
    "ota1_boostp": {
        "mt": ("nmos", 80, 2, 4, "tail vbn vss vss"),
        "ma": ("nmos", 40, 1, 2, "da in tail vss"),
        "mb": ("nmos", 40, 1, 2, "db ref tail vss"),
        "pa": ("pmos", 80, 1, 8, "da da vdd vdd"),
        "pb": ("pmos", 80, 1, 8, "db db vdd vdd"),
        "pao": ("pmos", 80, 1, 8, "mid da vdd vdd"),
        "pbo": ("pmos", 80, 1, 8, "out db vdd vdd"),
        "na": ("nmos", 40, 2, 2, "mid mid vss vss"),
        "nb": ("nmos", 40, 2, 2, "out mid vss vss"),
        "cc": ("cmim", 11.46, 11.46, 1, "out vss"),
    },
    "cmfb1": {
        "csp": ("cmim", 5.72, 5.72, 1, "cmfb outp"),
        "csn": ("cmim", 5.72, 5.72, 1, "cmfb outn"),
        "crp": ("cmim", 8.11, 8.11, 1, "refp_top refp_bot"),
        "crn": ("cmim", 8.11, 8.11, 1, "refn_top refn_bot"),
        "ns1": ("nmos", 2, 0.13, 1, "refp_top samp vbcm vss"),
        "ps1": ("pmos", 4, 0.13, 1, "refp_top sampb vbcm vdd"),
        "ns2": ("nmos", 2, 0.13, 1, "refp_bot samp vcm vss"),
        "ps2": ("pmos", 4, 0.13, 1, "refp_bot sampb vcm vdd"),
        "ns3": ("nmos", 2, 0.13, 1, "refn_top samp vbcm vss"),
        "ps3": ("pmos", 4, 0.13, 1, "refn_top sampb vbcm vdd"),
        "ns4": ("nmos", 2, 0.13, 1, "refn_bot samp vcm vss"),
        "ps4": ("pmos", 4, 0.13, 1, "refn_bot sampb vcm vdd"),
        "na1": ("nmos", 2, 0.13, 1, "refp_top amp cmfb vss"),
        "pa1": ("pmos", 4, 0.13, 1, "refp_top ampb cmfb vdd"),
        "na2": ("nmos", 2, 0.13, 1, "refp_bot amp outp vss"),
        "pa2": ("pmos", 4, 0.13, 1, "refp_bot ampb outp vdd"),
        "na3": ("nmos", 2, 0.13, 1, "refn_top amp cmfb vss"),
        "pa3": ("pmos", 4, 0.13, 1, "refn_top ampb cmfb vdd"),
        "na4": ("nmos", 2, 0.13, 1, "refn_bot amp outn vss"),
        "pa4": ("pmos", 4, 0.13, 1, "refn_bot ampb outn vdd"),
        "pre": ("sg13g2_nor2_1", 0, 0, 1, "pre sampb timer vdd vss"),
        "preb": ("sg13g2_inv_1", 0, 0, 1, "preb pre vdd vss"),
        "np1": ("nmos", 4, 0.13, 1, "cmfb pre vbcm vss"),
        "pp1": ("pmos", 4, 0.13, 1, "cmfb preb vbcm vdd"),
        "np2": ("nmos", 12, 0.13, 2, "outp pre vcm vss"),
        "pp2": ("pmos", 24, 0.13, 4, "outp preb vcm vdd"),
        "np3": ("nmos", 12, 0.13, 2, "outn pre vcm vss"),
        "pp3": ("pmos", 24, 0.13, 4, "outn preb vcm vdd"),
        "cstep": ("cmim", 3.64, 3.64, 1, "step vss"),
        "ctimer": ("cmim", 4.42, 4.42, 1, "timer vss"),
        "pst": ("pmos", 0.5, 0.13, 1, "step sampb vdd vdd"),
        "nsh": ("nmos", 0.5, 0.13, 1, "step amp timer vss"),
        "psh": ("pmos", 0.5, 0.13, 1, "step ampb timer vdd"),
    },
}

# Cs and Cf units, bridge and trim units, trim switches (kind, W, L, fingers)
UNIT = ("cmim", 8.11, 8.11, 1)
BRIDGE = ("cmim", 4.28, 4.28, 1)
TRIM_UNIT = ("cmim", 1.15, 1.15, 1)
TRIM_N = ("nmos", 5, 0.13, 1)
TRIM_P = ("pmos", 10, 0.13, 1)

PORTS = {
    "bootstrap": "vdd vss clk clkb in out",
    "ota1_core": "vdd vss inp inn outp outn cmfb vbcm ibias foldp foldn srcp srcn gnp gnn gpp gpn vrn vrp vbn vbc",
    "ota1_boostn": "vdd vss in ref out vbp vbc",
    "ota1_boostp": "vdd vss in ref out vbn",
    "cmfb1": "vdd vss outp outn vcm vbcm cmfb samp sampb amp ampb",
}
TOP_PORTS = ("vdd vss ibias vcmi vcm vrefp vrefn inp inn csa csb outp outn ps psb pse pa pab mid midb "
             "up upb dn dnb trim4 trim3 trim2 trim1 trim0").split()

# Instances and the nets on their ports; the other nets get the instance name as a prefix.
INSTANCES = {
    "bsa": ("bootstrap", "vdd vss ps psb inp csa"),
    "bfa": ("bootstrap", "vdd vss ps psb inp cfa"),
    "bsb": ("bootstrap", "vdd vss ps psb inn csb"),
    "bfb": ("bootstrap", "vdd vss ps psb inn cfb"),
    "bxa": ("bootstrap", "vdd vss pa pab cfa outp"),
    "bxb": ("bootstrap", "vdd vss pa pab cfb outn"),
    "bma": ("bootstrap", "vdd vss mid midb csa vcm"),
    "bmb": ("bootstrap", "vdd vss mid midb csb vcm"),
    "ota": ("ota1_core", "vdd vss sb sa outp outn cmfb vbcm ibias foldp foldn srcp srcn gnp gnn gpp gpn vrn vrp vbn vbc"),
    "bnp": ("ota1_boostn", "vdd vss foldp vrn gnp ibias vbc"),
    "bnn": ("ota1_boostn", "vdd vss foldn vrn gnn ibias vbc"),
    "bpp": ("ota1_boostp", "vdd vss srcp vrp gpp vbn"),
    "bpn": ("ota1_boostp", "vdd vss srcn vrp gpn vbn"),
    "cmfb": ("cmfb1", "vdd vss outp outn vcm vbcm cmfb ps psb pa pab"),
}
# The booster nets of ota1 stay inside the amplifier: ota.foldp and so on.
OTA_NETS = "foldp foldn srcp srcn gnp gnn gpp gpn vrn vrp vbn vbc".split()

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)

PITCH = 0.9          # track pitch, wide to keep long neighbours apart
SPINE = 1.2          # spine column pitch
WIRE = 0.3           # track, strap and spine width
VIA = 0.19           # Via1 to Via4
GAP = 0.8            # between the active areas of neighbours
TAP_EVERY = 8.0      # device width between substrate or well taps


# Nets of the signal path never run beside one another: each gets two quiet neighbours where the
# channel has them, so that the a and b sides couple into supplies and biases, not into each other.
SIGNAL = ["sa", "sb", "outp", "outn", "csa", "csb", "cfa", "cfb", "inp", "inn", "tfa", "tfb", "tsa", "tsb", "cmfb",
          "ota.gnp", "ota.gnn", "ota.gpp", "ota.gpn", "ota.foldp", "ota.foldn", "ota.srcp", "ota.srcn"]
# Supplies, references and biases; every other net switches. A switching net never lies beside a
# signal net: a ps spine next to the sb spine gave the core 1.2 mV of offset (offset bench, extracted).
# The trim word switches too: a trim search changes it between conversions, and trim spines beside
# cmfb and the summing nodes kicked the CMFB for three cycles after every change.
QUIET = {"vdd", "vss", "vcm", "vcmi", "vrefp", "vrefn", "ibias", "vbcm"}
# Both summing-node spines stand at the left edge, beside the trim bridges. From the middle of its
# pins the sb spine stood 70 um into the banks, and its bank tracks picked up 2.6 fF of bit 4.
SUMMING = {"sa": -1.2, "sb": -3.6}
# Only supplies and references take a spine column within CLEAR columns of a summing-node spine.
# Once the wider fingers narrowed the block, the vrn and vgn spines moved in beside sa and sb and
# added 7 fF to each.
STEADY = {"vdd", "vss", "vcm", "vrefp", "vrefn"}
CLEAR = 3
# The plate spines stay where the 10 um fingers put them. Placed from the middle of their pins in
# the narrower block, csb crossed the sa tracks of the array and gave sa 0.6 fF from the other
# side's plate, which moved the settled residue by 0.7 mV (settle bench, extracted).
PLATES = {"cfa": 28.8, "csa": 31.2, "csb": 63.6, "cfb": 84.0}


def quiet(net):
    return net in QUIET or (net.startswith("ota.") and net not in SIGNAL)


def spread(nets):
    """Nets in the order given, with each signal net between two quiet ones where there are enough,
    and the switching nets last."""
    signal = [net for net in nets if net in SIGNAL]
    calm = [net for net in nets if quiet(net)]
    switching = [net for net in nets if net not in SIGNAL and not quiet(net)]
    order = []
    for net in signal:
        order += [net] + calm[:2]
        calm = calm[2:]
    return order + calm + switching


def snap(value):
    """Onto the 5 nm grid."""
    return round(value / 0.005) * 0.005


def net_of(instance, subckt, local):
    ports = PORTS[subckt].split()
    if local in ports:
        outer = INSTANCES[instance][1].split()[ports.index(local)]
        if subckt != "ota1_core" and instance in ("bnp", "bnn", "bpp", "bpn") and outer in OTA_NETS:
            return "ota." + outer
        if subckt == "ota1_core" and outer in OTA_NETS:
            return "ota." + outer
        return outer
    return f"{instance}.{local}"


def device_list():
    """Every device of the core, by key: (kind, w, l, fingers, nets)."""
    found = {key: (*row[:4], row[4].split()) for key, row in DEVICES["mdac1"].items()}
    for instance, (subckt, _) in INSTANCES.items():
        for name, row in DEVICES[subckt].items():
            found[f"{instance}.{name}"] = (*row[:4], [net_of(instance, subckt, net) for net in row[4].split()])

    # trim banks: a set bit ties the far plates to the plate, a clear one to vcm
    for bank in ("fa", "fb", "sa", "sb"):
        plate = "c" + bank
        for bit in range(5):
            x = f"x{bank}{bit}"
            if bank[0] == "f":
                on, off = f"trim{bit}", f"trimb{bit}"
            else:
                on, off = ("vdd", "vss") if bit == 4 else ("vss", "vdd")
            found[f"t{bank}{bit}.n"] = (*TRIM_N[:4], [x, on, plate, "vss"])
            found[f"t{bank}{bit}.p"] = (*TRIM_P[:4], [x, off, plate, "vdd"])
            found[f"t{bank}{bit}.cn"] = (*TRIM_N[:4], [x, off, "vcm", "vss"])
            found[f"t{bank}{bit}.cp"] = (*TRIM_P[:4], [x, on, "vcm", "vdd"])
    for bit in range(5):
        found[f"tinv{bit}"] = ("sg13g2_inv_1", 0, 0, 1, [f"trimb{bit}", f"trim{bit}", "vdd", "vss"])
    return found


# Rows from the bottom: (well net or None for NMOS, [devices]) groups.
# Each a/b pair sits mirrored about the row centre so that both sides get the same wiring.
def mirrored(keys, side):
    return list(keys) if side == "a" else list(reversed(keys))


def trim_row(suffixes):
    keys = []
    for bank in ("fa", "sa", "sb", "fb"):
        keys += mirrored([f"t{bank}{bit}.{kind}" for bit in range(5) for kind in suffixes], bank[1])
    return [(None if suffixes[0] in ("n", "cn") else "vdd", keys)]


def bootstrap_rows():
    nmos, pmos = [], []
    for b in ("bsa", "bfa", "bma", "bxa", "bxb", "bmb", "bfb", "bsb"):
        side = b[2]
        nmos += mirrored([f"{b}.{d}" for d in ("msw", "min", "mbot", "mcfol", "mcdn", "mcarm", "man", "mdis1", "mdis2")], side)
        groups = [(f"{b}.top", mirrored([f"{b}.mtop", f"{b}.mgate", f"{b}.mcup"], side)),
                  ("vdd", mirrored([f"{b}.mcoff", f"{b}.map", f"{b}.mhold"], side))]
        pmos += mirrored(groups, side)
    return [[(None, nmos)], pmos]


# The reset switches sit right under ota1, and ota1 close under the capacitor array, so the summing nodes stay short.
ROWS = [
    "cells",
    *bootstrap_rows(),
    # each boost capacitor right above its bootstrap, to keep the boosted nodes short
    "caps:boost",
    [(None, ["cmfb.ns1", "cmfb.na1", "cmfb.ns2", "cmfb.na2", "cmfb.np2", "cmfb.np1", "cmfb.nsh",
             "cmfb.np3", "cmfb.na4", "cmfb.ns4", "cmfb.na3", "cmfb.ns3"])],
    [("vdd", ["cmfb.ps1", "cmfb.pa1", "cmfb.ps2", "cmfb.pa2", "cmfb.pp2", "cmfb.pp1", "cmfb.pst", "cmfb.psh",
              "cmfb.pp3", "cmfb.pa4", "cmfb.ps4", "cmfb.pa3", "cmfb.ps3"])],
    "caps:cmfb",
    [("vdd", ["mpa", "msp", "mpb"])],
    [(None, ["mra", "mna", "msn", "mnb", "mrb"])],
    [(None, ["ota.mcmp", "ota.msinkp", "ota.mncp", "ota.mnref", "ota.mnrefc", "ota.mtopr", "ota.mrefp",
             "ota.mncn", "ota.msinkn", "ota.mcmn"])],
    [(None, ["bnp.mna", "bnp.mca", "bnp.mnb", "bnp.mcb", "bpp.mt", "bpp.ma", "bpp.mb", "bpp.na", "bpp.nb",
             "ota.mvbcm", "ota.mvbcmc", "ota.mrnt", "ota.mrnb", "ota.mvbc", "ota.mvbr", "ota.mrrb",
             "bpn.nb", "bpn.na", "bpn.mb", "bpn.ma", "bpn.mt", "bnn.mcb", "bnn.mnb", "bnn.mca", "bnn.mna", "ota.rrefc"])],
    [("vdd", ["ota.mtopp", "ota.mpcp", "ota.minp", "ota.mtail", "ota.minn", "ota.mpcn", "ota.mtopn"])],
    [("vdd", ["bnp.mt", "bnp.ma", "bnp.mb", "bpp.pa", "bpp.pb", "bpp.pao", "bpp.pbo", "ota.mdiode", "ota.mbiasn",
              "ota.mrefn", "ota.mrefr", "ota.mbcm", "ota.mtopd", "ota.mgn", "ota.mrpt", "ota.mrpb",
              "bpn.pbo", "bpn.pao", "bpn.pb", "bpn.pa", "bnn.mb", "bnn.ma", "bnn.mt"])],
    # the booster compensation capacitors right above ota1, to keep their outputs short
    "caps:boosters",
    # The trim switches sit right under their units. From the bottom of the block their far plates ran
    # about 600 um, and at slow that wiring behind the weak switches cost 0.1 LSB of settling.
    trim_row(("n", "cn")),
    trim_row(("p", "cp")),
]
CELL_ROW = ["tinv0", "tinv1", "tinv2", "tinv3", "tinv4", "cmfb.pre", "cmfb.preb"]


def trim_order():
    """31 units of one bank in a line, each bit's centroid on the middle unit (bit 0)."""
    ruler = [4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4]
    return list(reversed(ruler)) + [0] + ruler


# Cap rows from the bottom. Cs and Cf: common centroid of each side's four units on the array centre,
# a on the outer rows and b on the inner ones, one ring of dummies.
MAIN = ["d d d d d d", "d sa fa fa sa d", "d fb sb sb fb d", "d sb fb fb sb d", "d fa sa sa fa d", "d d d d d d"]


def cap_rows():
    """Capacitor rows by place: beside the bootstraps, beside cmfb1, and the array above ota1."""
    array = []
    for bank in ("fa", "sa", "sb", "fb"):
        top = "t" + bank
        array.append([("bridge", BRIDGE, top, "s" + bank[1])]
                     + [("trim", TRIM_UNIT, top, f"x{bank}{bit}") for bit in trim_order()] + [("dummy", TRIM_UNIT)])
    for line in MAIN:
        row = []
        for item in line.split():
            row.append(("dummy", UNIT) if item == "d" else ("main", UNIT, "s" + item[1], "c" + item))
        array.append(row)
    boost = [[(b, DEVICES["bootstrap"]["cb"], f"{b}.top", f"{b}.bottom")
              for b in ("bsa", "bfa", "bma", "bxa", "bxb", "bmb", "bfb", "bsb")]]
    cmfb = [[("cmfb." + name, DEVICES["cmfb1"][name], *[net_of("cmfb", "cmfb1", n) for n in DEVICES["cmfb1"][name][4].split()])
             for name in ("csp", "crp", "cstep", "ctimer", "crn", "csn")]]
    boosters = [[(f"{b}.cc", DEVICES[INSTANCES[b][0]]["cc"], *[net_of(b, INSTANCES[b][0], n) for n in ("out", "vss")])
                 for b in ("bnp", "bpp", "bpn", "bnn")]]
    return {"caps:boost": boost, "caps:cmfb": cmfb, "caps:boosters": boosters, "caps:array": array}


# kit cells
class Kit:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def pcell(self, kind, w, l, fingers):
        key = (kind, w, l, fingers)
        if key not in self.cells:
            if kind in ("nmos", "pmos"):
                params = {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)}
            elif kind in ("ptap1", "ntap1", "cmim"):
                params = {"w": f"{w}u", "l": f"{l}u"}
            else:
                params = {"w": f"{w}u", "l": f"{l}u", "b": "0"}
            variant = self.layout.create_cell(kind, "SG13_dev", params)
            cell = self.layout.create_cell(f"{kind}_{len(self.cells)}")
            cell.copy_tree(variant)
            self.cells[key] = (cell, self.shapes(cell))
        return self.cells[key]

    def shapes(self, cell):
        found = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            boxes = [item.shape().bbox().transformed(item.trans()) for item in cell.begin_shapes_rec(index).each()
                     if not item.shape().is_text()]
            found.setdefault((info.layer, info.datatype), []).extend(
                (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in boxes)
        return found

    def library(self):
        """The PCells and standard cells, as gdstk cells by name."""
        folder = tempfile.mkdtemp()
        self.layout.write(folder + "/pcells.gds")
        cells = {cell.name: cell for cell in gdstk.read_gds(folder + "/pcells.gds").cells}
        names = {key: cell.name for key, (cell, _) in self.cells.items()}
        standard = gdstk.read_gds(KIT + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
        for cell in standard.cells:
            cells.setdefault(cell.name, cell)
        return cells, names


# standard-cell pins: input vias go down, the output via goes up
CELL_PINS = {
    "sg13g2_inv_1": {"width": 1.44, "Y": (0.97, 2.70), "A": (0.47, 1.685)},
    "sg13g2_nor2_1": {"width": 1.92, "Y": (1.41, 2.70), "A": (0.515, 1.685), "B": (1.41, 1.685)},
}
CELL_ORDER = {"sg13g2_inv_1": "Y A VDD VSS", "sg13g2_nor2_1": "Y A B VDD VSS"}


class Core:
    def __init__(self, kit, tracks):
        self.kit = kit
        self.tracks = tracks      # channel: track count, from a first pass
        self.devices = device_list()
        self.top = gdstk.Cell("mdac1")
        self.places = []          # (cell key, x, y)
        self.cell_places = []     # (standard cell, x, y)
        self.pins = {}            # channel: [(net, x, y, layer of the strap)]
        self.channels = {}        # channel: (bottom y, track count set later)
        self.used = set()
        self.targets = {**SUMMING, **PLATES}   # spine x wanted by net, where not the middle of its pins

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, layer, x, y, half=0.145):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pin(self, channel, net, x, y, layer=M2):
        """A terminal whose strap runs to its net's track in channel."""
        self.pins.setdefault(channel, []).append((net, x, y, layer))
        if layer == M2:
            self.pad(M1, x, y)
            self.via(V1, x, y)
            self.pad(M2, x, y)
        else:
            self.via(V4, x, y)
            self.pad(M4, x, y)

    # MOS rows
    def mos(self, key, x, y, below, above):
        kind, w, l, fingers, nets = self.devices[key]
        cell, shapes = self.kit.pcell(kind, w, l, fingers)
        self.places.append(((kind, w, l, fingers), x, y))
        width = max(b[3] for b in shapes[ACTIV])
        strips = sorted(set(b for b in shapes[M1] if b[1] <= 0.001 and abs(b[3] - width) < 0.01))
        gates = sorted(set(shapes[GATPOLY]))
        drain, gate, source = nets[:3]
        for index, strip in enumerate(strips):
            self.pin(below, source if index % 2 == 0 else drain, x + (strip[0] + strip[2]) / 2, y + 0.145)

        # gate contacts above the fingers, one via up
        centres = [x + (g[0] + g[2]) / 2 for g in gates]
        left = min(x + gates[0][0], centres[0] - 0.15)
        right = max(x + gates[-1][2], centres[-1] + 0.15)
        self.box(GATPOLY, left, y + width + 0.10, right, y + width + 0.45)
        for centre in centres:
            self.box(CONT, centre - 0.08, y + width + 0.22, centre + 0.08, y + width + 0.38)
        self.box(M1, left, y + width + 0.19, right, y + width + 0.51)
        self.pin(above, gate, centres[0], y + width + 0.335)
        return max(b[2] for b in shapes[ACTIV])

    def tap(self, well, x, y, below, tall=1.0):
        kind = "ptap1" if well is None else "ntap1"
        self.kit.pcell(kind, 1, tall, 1)
        self.places.append(((kind, 1, tall, 1), x, y))
        self.pin(below, "vss" if well is None else well, x + 0.5, y + 0.5)
        return 1.0

    def resistor(self, key, x, y, below, above):
        kind, w, l, fingers, nets = self.devices[key]
        self.kit.pcell(kind, w, l, fingers)
        self.places.append(((kind, w, l, fingers), x, y + 0.6))
        self.pin(below, nets[1], x + w / 2, y + 0.6 - 0.28)
        self.pin(above, nets[0], x + w / 2, y + 0.6 + l + 0.28)
        return w

    def height(self, key):
        kind, w, l, fingers, _ = self.devices[key]
        return l + 1.2 if kind == "rppd" else w / fingers + 0.5

    def mos_row(self, groups, y, below, above):
        x = 0.0
        for well, keys in groups:
            start = x
            # A substrate tap stands as tall as the row's tallest n-channel finger, so that each part
            # of every finger lies within 20 um of a tie (latch-up rule LU.b, `make ties`).
            tall = 1.0
            if well is None:
                tall = max([1.0] + [self.devices[key][1] / self.devices[key][3] for key in keys
                                    if self.devices[key][0] == "nmos"])
            x += self.tap(well, x, y, below, tall) + GAP
            since = 0.0
            for key in keys:
                if since > TAP_EVERY:
                    x = snap(x + self.tap(well, x, y, below, tall) + GAP)
                    since = 0.0
                self.used.add(key)
                kind = self.devices[key][0]
                size = (self.resistor if kind == "rppd" else self.mos)(key, x, y, below, above)
                x = snap(x + size + GAP)
                since += size
            x += self.tap(well, x, y, below, tall)
            if well is not None:
                top = y + max(self.height(key) for key in keys) + 0.6
                self.box(NWELL, start - 0.5, y - 0.5, x + 0.5, top)
            x += 3.0
        return max(self.height(key) for _, keys in groups for key in keys)

    def cell_row(self, y, below, above):
        x = 1.0
        for key in CELL_ROW:
            self.used.add(key)
            kind, _, _, _, nets = self.devices[key]
            pins = dict(zip(CELL_ORDER[kind].split(), nets))
            self.cell_places.append((kind, x, y))
            for name, place in CELL_PINS[kind].items():
                if name != "width":
                    self.pin(above if name == "Y" else below, pins[name], x + place[0], y + place[1])
            x += CELL_PINS[kind]["width"]

        # rails run on to the left, where they meet their tracks
        self.box(M1, 0, y - 0.22, 1.0, y + 0.22)
        self.box(M1, 0, y + 3.56, 1.0, y + 4.0)
        self.pin(below, "vss", 0.4, y)
        self.pin(above, "vdd", 0.4, y + 3.78)
        return 4.0

    # capacitors: bottom plate down from its corner, top plate through a TopVia1 stack at its right
    def cap(self, item, x, y, channel):
        role, size = item[:2]
        side = size[1]
        self.kit.pcell(*size[:4])
        self.places.append((tuple(size[:4]), x, y))
        stack_x, stack_y = x + side + 1.32, y + side / 2
        self.box(TM1, x - 0.06 if side < 1.64 else x + side / 2, stack_y - 0.82, stack_x + 0.82, stack_y + 0.82)
        self.via(TV1, stack_x, stack_y, 0.42)
        self.pad(M5, stack_x, stack_y, 0.31)
        if role == "dummy":
            # dummies: both plates on vss
            self.box(M5, x + side + 0.5, stack_y - 0.31, stack_x, stack_y + 0.31)
            self.pin(channel, "vss", x - 0.4, y - 0.4, M4)
        else:
            self.pin(channel, item[2], stack_x, stack_y, M4)
            self.pin(channel, item[3], x - 0.4, y - 0.4, M4)
        return side + 3.9

    def bank_row(self, row, y, name):
        """A trim bank: the bridge, its 31 units and a closing dummy. The bridge's top plate and the
        units' top plates are one TopMetal1 strip, so the far node has no track and no spine."""
        y = self.channel(name, y) + 1.2
        x = 1.0
        bridge, units, dummy = row[0], row[1:-1], row[-1]
        bridge_side, unit_side = bridge[1][1], units[0][1][1]
        for item in (bridge, *units):
            self.kit.pcell(*item[1][:4])
            self.places.append((tuple(item[1][:4]), x, y))
            self.pin(name, item[3], x - 0.4, y - 0.4, M4)
            last = x
            # 3 um of clear Metal5 after the bridge: at the usual 0.6 um its plate (the summing node)
            # took 0.2 fF straight from the first unit, a third of a step on bit 4 alone
            x += bridge_side + 4.2 if item is bridge else unit_side + 1.8

        # the strip runs over the units' plates and into the bridge's own TopMetal1
        middle = y + unit_side / 2
        self.box(TM1, 1.0 + bridge_side / 2, middle - 0.82, last + unit_side + 0.055, middle + 0.82)
        end = x + self.cap(dummy, x, y, name)

        # far-plate spines just past the bank, clear of the summing-node spines at the left edge
        for item in units:
            self.targets[item[3]] = end
        return y + bridge_side + 1.2

    def channel(self, name, y):
        self.channels[name] = y
        return snap(y + 0.9 + PITCH * self.tracks.get(name, 1))

    def cap_row(self, row, y, name):
        y = self.channel(name, y) + 1.2
        x = 1.0
        for item in row:
            x += self.cap(item, x, y, name)
        return y + max(item[1][1] for item in row) + 1.2

    def build(self):
        caps = cap_rows()
        y = 0.0
        for index, row in enumerate(ROWS + ["caps:array"]):
            below, above = f"row{index}.below", f"row{index}.above"
            if isinstance(row, str) and row.startswith("caps:"):
                for number, line in enumerate(caps[row]):
                    place = self.bank_row if line[0][0] == "bridge" else self.cap_row
                    y = place(line, y, f"{row}{number}.below")
                continue
            y = self.channel(below, y) + 0.6
            if row == "cells":
                height = self.cell_row(y, below, above)
            else:
                height = self.mos_row(row, y, below, above)
            y = self.channel(above, snap(y + height + 0.6))
        missing = set(self.devices) - self.used - {key for key, row in self.devices.items() if row[0] == "cmim"}
        if missing:
            raise SystemExit(f"devices not placed: {sorted(missing)}")

    def nets_by_channel(self):
        """Tracks of each channel from the bottom. Nets with the most straps lie next to their devices,
        to keep the straps short."""
        found = {}
        for name, pins in self.pins.items():
            straps = {}
            for pin in pins:
                straps[pin[0]] = straps.get(pin[0], 0) + 1
            order = spread(sorted(straps, key=lambda net: (-straps[net], net)))
            found[name] = order if name.endswith(".above") else order[::-1]
        return found

    def columns(self, spined):
        """A spine column for each net near the middle of its pins, clear of the capacitor straps.
        A signal net takes no column next to another signal net or a switching one."""
        xs = {}
        for pins in self.pins.values():
            for net, x, _, _ in pins:
                xs.setdefault(net, []).append(x)
        straps = [x for pins in self.pins.values() for _, x, _, layer in pins if layer == M4]
        blocked = {column for x in straps for column in range(round((x - 0.8) / SPINE), round((x + 0.8) / SPINE) + 1)
                   if abs(column * SPINE - x) < 0.8}
        taken, near_signal, found = set(), set(), {}
        summing_columns = [round(x / SPINE) for x in SUMMING.values()]
        fixed = set(SUMMING) | set(PLATES)
        for net in sorted(spined, key=lambda net: (net not in fixed, net not in SIGNAL, -len(xs[net]), net)):
            middle = sorted(xs[net])[len(xs[net]) // 2]
            target = round(self.targets.get(net, middle) / SPINE)
            for step in range(10000):
                column = target + (step + 1) // 2 * (1 if step % 2 else -1)
                if column in blocked or column in taken or (not quiet(net) and column in near_signal):
                    continue
                near_summing = any(abs(column - summing) <= CLEAR for summing in summing_columns)
                if near_summing and net not in SUMMING and net not in STEADY:
                    continue
                # a signal spine left of the summing spines would cross them with every track
                if net in SIGNAL and net not in SUMMING and column < min(summing_columns) < target:
                    continue
                break
            taken.add(column)
            if net in SIGNAL:
                near_signal |= {column - 1, column + 1}
            found[net] = column * SPINE
        return found

    def wire(self):
        """Straps to tracks, tracks to spines, spines labelled where they are ports."""
        nets = self.nets_by_channel()
        count = {}
        for names in nets.values():
            for net in names:
                count[net] = count.get(net, 0) + 1
        spine_x = self.columns({net for net in count if count[net] > 1 or net in TOP_PORTS})
        reach = {}
        for name, pins in self.pins.items():
            track_y = {net: self.channels[name] + 0.45 + PITCH * index for index, net in enumerate(nets[name])}
            ends = {}
            for net, x, y, layer in pins:
                ty = track_y[net]
                half = 0.145 if layer == M2 else WIRE / 2
                self.box(layer, x - half, min(y, ty) - 0.145, x + half, max(y, ty) + 0.145)
                self.via(V2 if layer == M2 else V3, x, ty)
                ends.setdefault(net, []).append(x)
            for net, xs in ends.items():
                ty = track_y[net]
                if net in spine_x:
                    xs = xs + [spine_x[net]]
                    self.via(V3, spine_x[net], ty)
                    low, high = reach.get(net, (ty, ty))
                    reach[net] = (min(low, ty), max(high, ty))
                self.box(M3, min(xs) - 0.15, ty - WIRE / 2, max(xs) + 0.15, ty + WIRE / 2)
        for net, (low, high) in reach.items():
            x = spine_x[net]
            self.box(M4, x - WIRE / 2, low - 0.15, x + WIRE / 2, max(high + 0.15, low + 0.45))
            if net in TOP_PORTS:
                self.box((50, 2), x - WIRE / 2, high - 0.15, x + WIRE / 2, high + 0.15)
                self.top.add(gdstk.Label(net, (x, high), layer=50, texttype=25))

    def write(self, path):
        cells, names = self.kit.library()
        library = gdstk.Library("valence_pipe", unit=1e-6, precision=1e-9)
        for key, x, y in self.places:
            self.top.add(gdstk.Reference(cells[names[key]], (x, y)))
        for kind, x, y in self.cell_places:
            self.top.add(gdstk.Reference(cells[kind], (x, y)))
        library.add(self.top, *self.top.dependencies(True))
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        library.write_gds(path)


def main():
    kit = Kit()
    first = Core(kit, {})
    first.build()
    tracks = {name: len(nets) for name, nets in first.nets_by_channel().items()}
    core = Core(kit, tracks)
    core.build()
    core.wire()
    core.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mdac1.gds")


if __name__ == "__main__":
    main()
