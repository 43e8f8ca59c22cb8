"""Logic bench: the correction testbench in Icarus on both vector files, and the reset test."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .vectors import FILES, FOLDER, read_vectors

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "correction_tb.sv", ROOT / "rtl" / "correction.sv")
TIMEOUT = 600


class BenchError(RuntimeError):
    pass


def read_count(text, name):
    """The integer printed once as 'name = N'; missing, doubled or garbled fails."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} reads '{found[0]}', not a count")
    return int(found[0])


def read_check(text, rows):
    """Failed codes of one vector run, which must have read every row of its file."""
    samples = read_count(text, "samples")
    if samples != rows:
        raise BenchError(f"the testbench read {samples} samples of {rows}")
    return read_count(text, "failures")


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}; see {log}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")

    image = folder / "correction_tb.vvp"
    run(["iverilog", "-g2012", "-o", image, *SOURCES], folder / "compile.log")

    failures = 0
    for name in FILES:
        vectors = FOLDER / name
        rows = len(read_vectors(vectors))
        text = run(["vvp", "-n", image, f"+vectors={vectors}"], folder / f"{vectors.stem}.log")
        failures += read_check(text, rows)

    # reset released in the high phase of cycle 0, then in the low phase before it
    unknown = 0
    for name, extra in (("reset", []), ("reset_early", ["+early_release"])):
        text = run(["vvp", "-n", image, f"+vectors={FOLDER / FILES[-1]}", "+reset", *extra],
                   folder / f"{name}.log")
        unknown += read_count(text, "unknown_outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
