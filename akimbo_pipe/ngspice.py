"""Running ngspice from a command bench."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def bench_environment():
    """The corner and files that signoff hands a command bench."""
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(key)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


def run_bench(name, body):
    """A command bench's main: its environment and .spiceinit, then body(env). Any failure exits 1."""
    try:
        env = bench_environment()
        write_spiceinit(env["dir"])
        body(env)
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (BenchError, ValueError, IndexError, OSError, subprocess.CalledProcessError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def cpu_seconds():
    """CPU time of this bench and of every simulator it ran, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_spiceinit(folder: Path):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = models / name
        if not path.exists():
            raise BenchError(f"missing compiled model {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


FATAL = [
    "Unable to open input file",
    "could not find a valid modelname",
    "timestep too small",
    "doAnalyses: TRAN:  Timestep too small",
    "Error:",
    "error:",
    "simulation(s) aborted",
]


def run(deck: Path, log: Path, expect=(), niceness=0):
    """Run a deck in its own folder; any fatal line in the log or a missing measure fails."""
    command = ["ngspice", "-b", deck.name]
    if niceness:
        command = ["nice", "-n", str(niceness)] + command
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    for marker in FATAL:
        if marker in text:
            line = next(l for l in text.splitlines() if marker in l)
            raise BenchError(f"ngspice: {line.strip()} ({log})")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {log}")
    values = measures(text)
    missing = [name for name in expect if name not in values]
    if missing:
        raise BenchError(f"measures not found: {', '.join(missing)} ({log})")
    return values


def measures(text):
    """Every 'name = value' line that ngspice's meas printed."""
    found = {}
    for match in re.finditer(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})", text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found
