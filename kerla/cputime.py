# CPU time of a deck bench

import os
import re
import resource
import sys
from pathlib import Path

# ngspice's 'rusage time' counts elapsed time, which grows with every other run on the machine, so
# a deck ends with 'shell python3 $ROOT/kerla/cputime.py ngspice', which prints the CPU time of its
# ngspice process into the run log, and the bench's post reads that line back.
USED = re.compile(r"ngspice used (\S+) s of CPU$", re.M)


def process_cpu(pid, proc=Path("/proc")):
    """Name, parent and CPU seconds (user and system) of one process, from its stat file."""
    text = (Path(proc) / str(pid) / "stat").read_text()
    head, _, rest = text.rpartition(")")
    name = head.split("(", 1)[1]
    fields = rest.split()
    ticks = os.sysconf("SC_CLK_TCK")
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / ticks


def command_cpu():
    """CPU seconds of this process and of every child it has waited for, as a command bench prints."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


def ngspice_cpu(pid, proc=Path("/proc")):
    """CPU seconds of the nearest ngspice process above pid."""
    while pid > 1:
        name, parent, seconds = process_cpu(pid, proc)
        if name == "ngspice":
            return seconds
        pid = parent
    raise RuntimeError("no ngspice process above this one")


def used_seconds(text):
    """The CPU seconds that the deck's last cputime line printed in a run log."""
    found = USED.findall(text)
    if not found:
        raise RuntimeError("the run log holds no CPU line; the deck must end its control block with "
                           "'shell python3 $ROOT/kerla/cputime.py ngspice'")
    return float(found[-1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["ngspice"]:
            print(f"ngspice used {ngspice_cpu(os.getppid()):.2f} s of CPU", flush=True)
            return 0
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        seconds = used_seconds((folder / "run.log").read_text(errors="replace"))
    except (OSError, RuntimeError, ValueError, IndexError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
