"""Input-referred offset of a residue amplifier by device, from forced threshold shifts at DC."""
import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"

CORNERS = {
    "tt": dict(process="tt", res="typ", vdd=1.2, temp=27),
    "slow": dict(process="ss", res="wcs", vdd=1.08, temp=-40),
    "fast": dict(process="ff", res="bcs", vdd=1.32, temp=125),
}
# harness nodes on the pins vdd vss inp inn outp outn cmfb vbcm ibias
PINS = ["vdd", "0", "inp", "inn", "outp", "outn", "cmfb", "vbcm", "ib"]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SHIFT = 1e-3

# device groups, matched on the flattened instance name
GROUPS = [
    ("input pair", r"^core\.XMin[pn]$"),
    ("tail", r"^core\.XMtail$"),
    ("fixed sinks", r"^core\.XMsink[pn]$"),
    ("cmfb sinks", r"^core\.XMcm[pn]$"),
    ("top sources", r"^core\.XMtop[pn]$"),
    ("nmos cascodes", r"^core\.XMnc[pn]$"),
    ("pmos cascodes", r"^core\.XMpc[pn]$"),
    ("nmos booster pairs", r"^bn[pn]\.XM[ab]$"),
    ("nmos booster mirrors", r"^bn[pn]\.XM(n[ab]|c[ab])$"),
    ("nmos booster tails", r"^bn[pn]\.XMt$"),
    ("pmos booster pairs", r"^bp[pn]\.XM[ab]$"),
    ("pmos booster diodes", r"^bp[pn]\.XP"),
    ("pmos booster mirrors", r"^bp[pn]\.XN"),
    ("pmos booster tails", r"^bp[pn]\.XMt$"),
    ("references and bias", r"^core\."),
]


def mismatch_constants():
    """Pelgrom and width and length constants of sg13_lv from the kit's mismatch file."""
    text = (MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo", "dw", "dl"):
            found[kind, name] = float(re.search(rf"sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text)[1])
    return found


def read_cells(path):
    """Subcircuits of a deck as {name: (ports, lines)}, with continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            cells[current][1].append(words)
    return cells


def parse_size(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def flatten(cells, top, mapping):
    """Devices of cell top with global node names, as (path, kind, nodes, params) and other elements."""
    devices, others = [], []

    def expand(cell, prefix, nodes):
        for words in cells[cell][1]:
            name = words[0]
            params = [word for word in words[1:] if "=" in word]
            plain = [word for word in words[1:] if "=" not in word]
            model, pins = plain[-1], plain[:-1]
            local = [nodes.get(node, node if node == "0" else f"{prefix}_{node}".lstrip("_")) for node in pins]
            if model in cells:
                child = f"{prefix}.{name[1:].lower()}".lstrip(".")
                expand(model, child, dict(zip(cells[model][0], local)))
            elif model in MOS:
                devices.append((f"{prefix}.{name}".lstrip("."), model, local, params))
            else:
                others.append((f"{prefix}.{name}".lstrip("."), model, local, params))

    expand(top, "", dict(zip(cells[top][0], mapping)))
    return devices, others


def instance(path):
    return "x" + re.sub(r"\W", "_", path).lower()


def netlist(devices, others):
    """Flat devices, each gate reached through its own zero source."""
    lines = []
    for path, model, nodes, params in devices:
        name = instance(path)
        drain, gate, source, bulk = nodes
        lines.append(f"v{name[1:]} {gate} g_{name[1:]} dc 0")
        lines.append(f"{name} {drain} g_{name[1:]} {source} {bulk} {model} {' '.join(params)}")
    for path, model, nodes, params in others:
        lines.append(f"{instance(path)} {' '.join(nodes)} {model} {' '.join(params)}")
    return "\n".join(lines)


def harness(cell, corner, mismatch):
    """Models, bias and the DC servos of the ota bench around the amplifier's pins."""
    setting = CORNERS[corner]
    end = "_mismatch" if mismatch else ""
    header = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{setting['process']}{end}",
        f".lib {MODELS}/cornerRES.lib res_{setting['res']}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{setting['res']}{end}",
        f".include {ROOT}/spice/bias.spice",
        "* A 1 mV shift moves the outputs by about 1 mV, so the default reltol would hide it.",
        ".option reltol=1e-6 vntol=1e-9",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        "Vdd vdd 0 {vdd}",
        "Vcm vcm 0 0.55",
    ]
    loads = {"ota1": ["ib", "u2", "u3", "u4", "u5", "u6"], "ota2": ["u1", "ib", "u3", "u4", "u5", "u6"]}[cell]
    header.append(f"Xbias vdd 0 {' '.join(loads)} uc bias")
    for node in loads:
        if node != "ib":
            width = 8 if node == "u1" else 4
            header.append(f"XMl{node} {node} {node} vdd vdd sg13_lv_pmos w={width}u l=1u")
    header.append("Xbiascm vdd 0 t1 t2 t3 t4 t5 t6 vcmi bias")
    for index in range(1, 7):
        header.append(f"XMt{index} t{index} t{index} vdd vdd sg13_lv_pmos w={8 if index == 1 else 4}u l=1u")
    header += [
        "* servos in place of the reset switches and the refresh cycles",
        "Esump inp 0 vol='v(vcmi) + (v(outn) - v(outp))/2'",
        "Esumn inn 0 vol='v(vcmi) + (v(outp) - v(outn))/2'",
        "Ecmset cmfb 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'",
    ]
    return "\n".join(header)


def run(folder, text):
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join([f"osdi {path}" for path in osdi] + ["set num_threads=1", "set ng_nomodcheck", ""]))
    deck = folder / "run.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=900, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    if result.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted", result.stdout):
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    return result.stdout


def values(log, label):
    return {match[1]: float(match[2]) for match in re.finditer(rf"(?m)^{label} (\S+) (\S+)$", log)}


def sensitivities(cell, spice, corner, folder):
    """Offset per volt of gate shift, and the drain current and gm of each device."""
    devices, others = flatten(read_cells(spice), cell, PINS)
    control = ["op", "let base = v(outp) - v(outn)", 'echo "base x $&base"']
    for path, model, _, _ in devices:
        inner = f"@n.{instance(path)}.n{model}"
        control += [f"let ids = {inner}[ids]", f"let gm = {inner}[gm]",
                    f'echo "ids {path} $&ids"', f'echo "gm {path} $&gm"']
    for path, _, _, _ in devices:
        source = "v" + instance(path)[1:]
        control += [f"alter {source} dc = {SHIFT}", "op", "let shifted = v(outp) - v(outn)",
                    f'echo "sens {path} $&shifted"', f"alter {source} dc = 0"]
    text = "\n".join([f"* offset sensitivity of {cell} at {corner}", harness(cell, corner, False), netlist(devices, others),
                      ".control", "set numdgt=10", *control, ".endc", ".end", ""])
    log = run(folder, text)
    (folder / "run.log").write_text(log)
    base = values(log, "base")["x"]
    gains = {path: (shifted - base) / SHIFT for path, shifted in values(log, "sens").items()}
    return devices, base, gains, values(log, "ids"), values(log, "gm")


def monte_carlo(cell, spice, corner, folder, seed):
    devices, others = flatten(read_cells(spice), cell, PINS)
    text = "\n".join([f"* offset sample {seed} of {cell} at {corner}", f".option seed={seed}", harness(cell, corner, True),
                      netlist(devices, others), ".control", "set numdgt=10", "op", "let offset = v(outp) - v(outn)",
                      'echo "offset x $&offset"', ".endc", ".end", ""])
    return values(run(folder, text), "offset")["x"]


def group_of(path):
    return next(name for name, pattern in GROUPS if re.search(pattern, path))


def report(cell, spice, corner, samples, jobs, out):
    constants = mismatch_constants()
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    devices, base, sens, ids, gm = sensitivities(cell, spice, corner, out)
    if missing := [path for path, _, _, _ in devices if not all(path in table for table in (sens, ids, gm))]:
        raise RuntimeError(f"no figure for {', '.join(missing)}; see {out / 'run.log'}")
    rows, groups = [], {}
    for path, model, _, params in devices:
        kind = model[-4:]
        size = dict(param.split("=") for param in params)
        width, length = parse_size(size["w"]), parse_size(size["l"])
        area = width * length * 1e12
        threshold = constants[kind, "delvto"] / math.sqrt(area)
        # Width and length errors move the current by their relative size. The threshold roll-off
        # with length is left out, so short devices read a little low.
        current = math.sqrt(constants[kind, "factuo"] ** 2 / area + (constants[kind, "dl"] / length) ** 2
                            + (constants[kind, "dw"] / width) ** 2)
        equivalent = math.hypot(threshold, current * abs(ids[path]) / gm[path]) if gm[path] else threshold
        sigma = abs(sens[path]) * equivalent
        rows.append((path, width, length, threshold, sens[path], sigma))
        groups[group_of(path)] = groups.get(group_of(path), 0) + sigma ** 2
    total = math.sqrt(sum(groups.values()))
    print(f"{cell} at {corner}: offset at nominal {base * 1e3:+.3f} mV, predicted sigma {total * 1e3:.3f} mV")
    print(f"{'device':24} {'W (um)':>8} {'L (um)':>7} {'sVth (mV)':>10} {'dVos/dVth':>10} {'sigma (mV)':>11}")
    for path, width, length, threshold, gain, sigma in sorted(rows, key=lambda row: -row[5]):
        print(f"{path:24} {width * 1e6:8.1f} {length * 1e6:7.2f} {threshold * 1e3:10.3f} {gain:10.3f} {sigma * 1e3:11.3f}")
    print(f"\n{'group':24} {'sigma (mV)':>11} {'share':>7}")
    for name, variance in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"{name:24} {math.sqrt(variance) * 1e3:11.3f} {variance / total ** 2:7.1%}")
    if samples:
        def one(seed):
            folder = out / f"sample_{seed}"
            folder.mkdir(exist_ok=True)
            return monte_carlo(cell, spice, corner, folder, seed)
        with ThreadPoolExecutor(jobs) as pool:
            offsets = list(pool.map(one, range(1, samples + 1)))
        print(f"\nmismatch run, {samples} samples: mean {statistics.mean(offsets) * 1e3:+.3f} mV, "
              f"sigma {statistics.stdev(offsets) * 1e3:.3f} mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=["ota1", "ota2"])
    parser.add_argument("--spice", help="deck holding the cell (default spice/CELL.spice)")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--samples", type=int, default=0, help="also run this many mismatch samples of the same harness")
    parser.add_argument("-j", dest="jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, help="folder for the decks and logs (default build/offset_contrib/CELL_CORNER)")
    args = parser.parse_args()
    out = args.out or ROOT / "build" / "offset_contrib" / f"{args.cell}_{args.corner}"
    report(args.cell, args.spice or ROOT / "spice" / f"{args.cell}.spice", args.corner, args.samples, args.jobs, out)


if __name__ == "__main__":
    sys.exit(main())
