# ==============================================================================
# logic_bench.py      sequencer testbench and reset test in Icarus
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "npf_seq.sv"

# top, source, figures it prints
BENCHES = [
    ("npf_seq_tb", ROOT / "verif" / "npf_seq_tb.sv", ("failures", "cases")),
    ("npf_seq_reset_tb", ROOT / "verif" / "npf_seq_reset_tb.sv", ("reset_unknowns", "reset_checks")),
]

# a figure must be at least one
NONZERO = ("cases", "reset_checks")


class BenchError(Exception):
    pass


def read_figures(transcript, names):
    found = {}
    for line in transcript.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not an integer: '{value}'")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    for name in NONZERO:
        if name in found and found[name] <= 0:
            raise BenchError(f"{name} is {found[name]}, so nothing was checked")
    return found


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=log.parent)
    except OSError as error:
        raise BenchError(f"{command[0]} cannot run: {error}") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}\n{text[-2000:]}")
    return text


def run_bench(top, source, names, folder, plusargs):
    image = folder / f"{top}.vvp"
    compiled = run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(source), str(RTL)],
                   folder / f"{top}.compile.log")

    # Icarus reports unsupported constructs as "sorry" and may still exit 0
    if re.search(r"\bsorry\b", compiled, re.IGNORECASE):
        raise BenchError(f"iverilog left out part of {source.name}:\n{compiled}")

    transcript = run(["vvp", "-n", str(image)] + plusargs, folder / f"{top}.log")
    for line in transcript.splitlines():
        if line.startswith(("MISMATCH", "UNKNOWN")):
            print(line, file=sys.stderr)
    return read_figures(transcript, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer's testbench and reset test.")
    parser.add_argument("--seed", type=int, help="seed of the testbench (its own default otherwise)")
    parser.add_argument("--cases", type=int, help="bursts in the testbench (its own default otherwise)")
    arguments = parser.parse_args(argv)

    plusargs = []
    if arguments.seed is not None:
        plusargs.append(f"+seed={arguments.seed}")
    if arguments.cases is not None:
        plusargs.append(f"+cases={arguments.cases}")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for top, source, names in BENCHES:
            if not source.is_file():
                raise BenchError(f"{source} is missing")
            figures.update(run_bench(top, source, names, folder, plusargs if top == "npf_seq_tb" else []))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for _, _, names in BENCHES:
        for name in names:
            print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
