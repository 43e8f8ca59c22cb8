"""ngspice decks of the whole converter for the command benches (trim search, ramp, stage gain)."""
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from .pipeline import LSB

PERIOD = 100e-9
VCM = 0.55
LATENCY = 4          # code of sample n is valid half a cycle after rising edge n + 4
WARMUP = 4
ROOT = Path(__file__).resolve().parent.parent


LEAVES = ("mdac1", "bootstrap", "ota1", "ota2", "cmfb1", "cmfb2", "comparator", "bias")
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# step control of the converter decks, and the retries after a too-small timestep, cheapest first
STEP_CONTROL = re.compile(r"^\.option reltol=1e-3 method=\w+.*$", re.MULTILINE)
RETRIES = (("gear", ".option reltol=1e-3 method=gear"), ("tight", ".option reltol=1e-4 method=gear"))


# CPU seconds of every ngspice run of this process, by deck path
RUN_CPU = {}
_RUN_CPU_LOCK = threading.Lock()


class SimulationError(RuntimeError):
    pass


def fill(template, header, netlist, params=None, includes=None):
    """A plain bench deck with the corner's header and cells, its `.param` and `.include` lines filled.

    Includes of ../spice/ become absolute. A `.include NAME` with NAME in `includes` points at the
    file given for it, and every param and include asked for must be found in the deck.
    """
    params, includes = params or {}, includes or {}
    template = Path(template)
    if not template.is_file():
        raise SimulationError(f"no deck {template}")
    lines = template.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{template} is empty")
    body, found = [], set()
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include and include.group(1).startswith("../spice/"):
            line = f".include {ROOT / 'spice' / include.group(1)[len('../spice/'):]}"
        elif include and include.group(1) in includes:
            line = f".include {Path(includes[include.group(1)]).resolve()}"
            found.add(include.group(1))
        param = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if param and param.group(1) in params:
            line = f".param {param.group(1)}={params[param.group(1)]}"
            found.add(param.group(1))
        body.append(line.replace("$ROOT", str(ROOT)))
    missing = (set(params) | set(includes)) - found
    if missing:
        raise SimulationError(f"{template.name} has no .param or .include line for {', '.join(sorted(missing))}")
    return "\n".join([lines[0], header.rstrip(), leaf_includes(netlist)] + body) + "\n"


def run_cpu(folder, names):
    """Total CPU seconds of the finished runs `names` in `folder`, their retries included."""
    folder = Path(folder).resolve()
    total, seen = 0.0, 0
    with _RUN_CPU_LOCK:
        for deck, seconds in RUN_CPU.items():
            if deck.parent == folder and any(deck.stem in (name, f"{name}_gear", f"{name}_tight")
                                              for name in names):
                total += seconds
                seen += 1
    if seen < len(names):
        raise SimulationError(f"CPU time of {len(names)} runs asked for, {seen} recorded")
    return total


def leaf_includes(netlist):
    """The bench's netlist from signoff (one cell), then the other leaves and the kit's cells."""
    text = Path(netlist).read_text()
    named = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    lines = [f".include {netlist}"]
    for leaf in LEAVES:
        if leaf not in named:
            lines.append(f".include {ROOT / 'spice' / (leaf + '.spice')}")
    if not KIT_CELLS.is_file():
        raise SimulationError(f"no kit cell netlist at {KIT_CELLS}")
    lines.append(f".include {KIT_CELLS}")
    return "\n".join(lines)


def corner_header(header_text, temp=None, vdd=None):
    """The signoff header of a corner, optionally moved to another temperature and supply."""
    lines = []
    for line in header_text.splitlines():
        if temp is not None and line.lower().startswith(".temp"):
            line = f".temp {temp}"
        if vdd is not None and re.match(r"^\.param\s+(d?vdd)\s*=", line, re.IGNORECASE):
            name = line.split("=")[0].split()[1]
            line = f".param {name}={vdd}"
        lines.append(line)
    text = "\n".join(lines)
    if temp is not None and ".temp" not in text.lower():
        raise SimulationError("the corner header has no .temp line to move")
    return text + "\n"


def pwl(values, edge=1e-9, lead=40e-9):
    """Piecewise-linear source holding one value a sample, changed `lead` before each sample phase."""
    points = [f"0 {values[0]:.6f}"]
    for index in range(1, len(values)):
        start = index * PERIOD - lead
        points.append(f"{start * 1e9:.3f}n {values[index - 1]:.6f} {(start + edge) * 1e9:.3f}n {values[index]:.6f}")
    return wrap("pwl(" + " ".join(points) + ")")


def supply_ramp(node, param):
    """A supply rising from 1 ns to 31 ns with a point every nanosecond.

    The points are breakpoints, which hold the step well under 1 ns while the logic wakes up;
    with 1 ns steps there Newton ran off to NaN at slow.
    """
    points = ["0 0 1n 0"] + [f"{step + 1}n {{{step}*{param}/30}}" for step in range(1, 30)] + [f"31n {{{param}}}"]
    return wrap(f"V{node} {node} 0 pwl(" + " ".join(points) + ")")


def wrap(text, width=100):
    words, lines, current = text.split(" "), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


@dataclass
class Conversion:
    """A transient of the whole converter: one differential input and threshold set a sample."""
    inputs: list
    word: int = 16
    thresholds: list = None          # per sample: dict of vt1hp, vt1hn, vt1lp, vt1ln
    ramp: tuple = None               # (start, stop) V: a continuous ramp over the samples instead
    extra: list = field(default_factory=list)   # bench elements, such as a planted ratio error

    def samples(self):
        return len(self.inputs)

    def text(self, header, netlist):
        count = self.samples()
        lines = [f"conversion of {count} samples", header.rstrip(),
                 "* codes need no tighter tolerance; the trapezoidal rule takes about 30% fewer steps",
                 "* and xmu 0.4 damps its ringing on the logic nodes that sit at a rail",
                 ".option reltol=1e-3 method=trap xmu=0.4",
                 ".option klu",
                 "* the logic only reads the converter, so XSPICE need not cut trtol to 1",
                 ".option xtrtol=7", leaf_includes(netlist),
                 f".include {ROOT / 'spice' / 'adc.spice'}", ""]
        lines += [supply_ramp("avdd", "vdd"), supply_ramp("dvdd", "dvdd")]
        for name, value in (("vrefp", 0.75), ("vrefn", 0.35), ("vcm", 0.55)):
            lines += [f"V{name} {name}_s 0 {value}", f"R{name} {name}_s {name} 5"]
        nominal = {"vt1hp": 0.60, "vt1hn": 0.50, "vt1lp": 0.50, "vt1ln": 0.60,
                   "vthp": 0.60, "vthn": 0.50, "vflp": 0.65, "vfln": 0.45}
        for name, value in nominal.items():
            if self.thresholds and name.startswith("vt1"):
                source = pwl([pins[name] for pins in self.thresholds])
            else:
                source = f"{value}"
            lines += [f"V{name} {name}_s 0 {source}", f"R{name} {name}_s {name} 1k"]
        for bit in range(5):
            level = "{vdd}" if (self.word >> bit) & 1 else "0"
            lines.append(f"Vtrim{bit} trim{bit} 0 {level}")
        lines += ["Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)", "Rclk clk_s clk 50"]
        if self.ramp:
            start, stop = self.ramp
            begin, end = WARMUP * PERIOD, count * PERIOD
            for side, sign in (("p", 1), ("n", -1)):
                lines.append(f"Vin{side} in{side}_s 0 pwl(0 {VCM + sign * start / 2:.6f} {begin * 1e9:.1f}n "
                             f"{VCM + sign * start / 2:.6f} {end * 1e9:.1f}n {VCM + sign * stop / 2:.6f})")
        else:
            lines.append("Vinp inp_s 0 " + pwl([VCM + value / 2 for value in self.inputs]))
            lines.append("Vinn inn_s 0 " + pwl([VCM - value / 2 for value in self.inputs]))
        lines += ["Rinp inp_s vinp 50", "Rinn inn_s vinn 50", ""]
        decisions = " ".join(f"dec{bit}" for bit in range(14, -1, -1))
        digital = " ".join(f"d{bit}" for bit in range(14, -1, -1))
        lines += [
            "Xadc avdd dvdd 0 vinp vinn vrefp vrefn vcm vt1hp vt1hn vt1lp vt1ln vthp vthn vflp vfln clk",
            f"+ trim4 trim3 trim2 trim1 trim0 {decisions} adc",
        ]
        lines += [f"Cdec{bit} dec{bit} 0 5f" for bit in range(15)]
        lines += self.extra
        lines += [
            "Vrst rst_s 0 pwl(0 0 20n 0 21n {dvdd})",
            f"Abridge [clk rst_s {decisions}] [clk_d rst_d {digital}] logic_in",
            ".model logic_in adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p)",
            f"Alogic [clk_d rst_d {digital}] [c7 c6 c5 c4 c3 c2 c1 c0] correction",
            f'.model correction d_cosim simulation="ivlng" sim_args=["{ROOT / "build" / "rtl" / "correction.vvp"}"]',
            "Acode [c7 c6 c5 c4 c3 c2 c1 c0] [a7 a6 a5 a4 a3 a2 a1 a0] logic_out",
            ".model logic_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)",
            "Bcode code 0 V=v(a7)*128+v(a6)*64+v(a5)*32+v(a4)*16+v(a3)*8+v(a2)*4+v(a1)*2+v(a0)",
            "",
            ".control",
            "set num_threads=1",
            "save code",
            f"tran 1n {(count + LATENCY + 0.6) * PERIOD * 1e9:.0f}n 0 1n uic",
            "let index = 0",
            f"while index < {count}",
            f"  let when = {(LATENCY + 0.5) * PERIOD:.4e} + index * {PERIOD:.4e}",
            "  meas tran got find v(code) at=$&when",
            '  echo "code $&index $&got"',
            "  let index = index + 1",
            "end",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"


def run(deck_text, folder, name, timeout=None):
    """Run one deck in its own folder, single-threaded; returns the log text.

    A converter deck that stops on "timestep too small" is run again with gear at reltol 1e-3,
    then at 1e-4, and the log of the run that finished is returned.
    No wall-clock limit by default: a busy machine stretched a fast run past an hour, and the
    bench's own minutes in the sign-off bound the whole command.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, code = _run_once(deck_text, folder, name, timeout)
    control = STEP_CONTROL.search(deck_text)
    if control:
        first = name
        for suffix, line in RETRIES:
            if "Timestep too small" not in text:
                break
            if line == control.group(0).strip():
                continue
            print(f"note: {name} stopped on a too-small timestep; run again as {line[len('.option '):]}",
                  file=sys.stderr)
            name = f"{first}_{suffix}"
            text, code = _run_once(STEP_CONTROL.sub(line, deck_text, count=1), folder, name, timeout)
    if "Timestep too small" in text or re.search(r"^\s*Error", text, re.MULTILINE):
        raise SimulationError(f"ngspice failed on {name}; see {name}.log in {folder}")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} on {name}; see {name}.log in {folder}")
    return text


def _run_once(deck_text, folder, name, timeout):
    """One ngspice run; returns its log text and exit code, which run() judges."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        code, seconds = _reap(process, timeout)
    with _RUN_CPU_LOCK:
        RUN_CPU[deck.resolve()] = seconds
    return (folder / f"{name}.log").read_text(errors="replace"), code


def _reap(process, timeout):
    """Exit code and CPU seconds of one child, from wait4 on it alone, so that runs side by side
    in other threads do not count."""
    deadline = None if timeout is None else time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, 0 if deadline is None else os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise SimulationError(f"ngspice ran past {timeout} s")
        time.sleep(1)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def read_codes(log_text, count):
    """Codes printed as 'code INDEX VALUE', one a sample; anything missing or odd fails."""
    codes = {}
    for index, value in re.findall(r"^code (\d+) ([-+0-9.eE]+)\s*$", log_text, re.MULTILINE):
        number = float(value)
        if abs(number - round(number)) > 0.01 or not 0 <= round(number) <= 255:
            raise SimulationError(f"code {index} reads {value}, not a code")
        codes[int(index)] = int(round(number))
    if sorted(codes) != list(range(count)):
        raise SimulationError(f"{len(codes)} codes printed for {count} samples")
    return [codes[index] for index in range(count)]


def code_input(code):
    return (code - 127.5) * LSB
