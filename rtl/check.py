#!/usr/bin/env python3
# RTL lint, synthesis and compile check

import glob
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "kerla_logic"
LATCH_CELLS = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*"


class CheckError(Exception):
    pass


def sources(root=ROOT):
    files = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    if not files:
        raise CheckError("no rtl/*.sv found")
    return files


def run(command, log=None):
    print("running " + " ".join(os.path.basename(part) if os.sep in part else part for part in command[:3]) + " ...",
          flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise CheckError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"{command[0]} timed out") from error
    text = done.stdout + done.stderr
    if log:
        with open(log) as handle:
            text += handle.read()
    return done.returncode, text


def yosys_warnings(text):
    """Warning lines of a Yosys log, slang's diagnostics included."""
    # ABC's own progress notes are not diagnostics of the design, and slang's summary line
    # names its warning count, which must be zero
    found = [line for line in text.splitlines() if re.search(r"\bwarning\b", line, re.IGNORECASE)]
    return [line for line in found if not line.startswith("ABC:")
            and not re.search(r"Build succeeded: 0 errors, 0 warnings", line)]


def check_yosys(files, folder):
    script = os.path.join(folder, "synth.ys")
    log = os.path.join(folder, "yosys.log")
    with open(script, "w") as handle:
        handle.write("read_slang -Wextra " + " ".join(files) + "\n")
        handle.write(f"hierarchy -check -top {TOP}\n")
        # look for latches before optimisation removes unused ones, and again after mapping
        handle.write("proc\n")
        handle.write(f"select -assert-none {LATCH_CELLS}\n")
        handle.write(f"synth -top {TOP}\n")
        handle.write(f"select -assert-none {LATCH_CELLS}\n")
        handle.write("check -assert\n")
        handle.write("stat\n")
    code, text = run(["yosys", "-q", "-l", log, "-s", script], log)
    if code != 0 and re.search(r"Assertion failed: selection is not empty: " + re.escape(LATCH_CELLS), text):
        raise CheckError("yosys found a latch")
    if "Build succeeded" not in text:
        raise CheckError("read_slang did not report a build")
    warnings = yosys_warnings(text)
    if warnings:
        raise CheckError("yosys warnings:\n" + "\n".join(warnings[:20]))
    if re.search(r"latch inferred", text, re.IGNORECASE):
        raise CheckError("yosys inferred a latch")
    if code != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise CheckError(f"yosys failed (exit {code}):\n{tail}")
    cells = re.search(r"^\s+(\d+) cells$", text, re.MULTILINE)
    if not cells:
        raise CheckError("yosys printed no cell count")
    print(f"yosys: 0 warnings, no latch, {cells.group(1)} cells", flush=True)
    return int(cells.group(1))


def check_icarus(files, folder, testbench=None, top=TOP):
    # The testbench sets the timescale that the RTL leaves open, so it is compiled without the
    # timescale warnings of -Wall.
    image = os.path.join(folder, f"{top}.vvp")
    flags = ["-Wall"] if testbench is None else []
    command = ["iverilog", "-g2012", *flags, "-o", image, "-s", top] + files + ([testbench] if testbench else [])
    code, text = run(command)
    messages = [line for line in text.splitlines() if line.strip()]
    if code != 0 or messages:
        raise CheckError(f"iverilog (exit {code}):\n" + "\n".join(messages[:20]))
    print(f"iverilog: {top} compiles with no message", flush=True)
    return image


def reset_outputs(files, folder, root=ROOT):
    image = check_icarus(files, folder, os.path.join(root, "tb", "reset_tb.sv"), "reset_tb")
    code, text = run(["vvp", "-n", image])
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if code != 0 or len(found) != 1:
        raise CheckError(f"reset testbench printed no unknown_outputs (exit {code}):\n{text[-800:]}")
    print(f"unknown_outputs = {found[0]}", flush=True)
    return int(found[0])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = argv[argv.index("--root") + 1] if "--root" in argv else ROOT
    try:
        files = sources(root)
        with tempfile.TemporaryDirectory(prefix="rtl_check_") as folder:
            check_yosys(files, folder)
            check_icarus(files, folder)
            unknown = reset_outputs(files, folder, root)
        if unknown:
            raise CheckError(f"{unknown} output bits are X or Z after reset")
    except CheckError as error:
        print(f"rtl check FAILED: {error}", flush=True)
        return 1
    print("rtl check passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
