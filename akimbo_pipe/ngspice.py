"""Running ngspice from a command bench."""

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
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


def idle_cores():
    """Cores that no runnable task holds now, from the kernel's count of runnable tasks (this one less)."""
    try:
        running = int(Path("/proc/loadavg").read_text().split()[3].split("/")[0]) - 1
    except (OSError, IndexError, ValueError):
        running = int(round(os.getloadavg()[0]))
    return (os.cpu_count() or 1) - running


# a started ngspice is counted as runnable within this time, before the next look at the idle cores
SETTLE_S = 2.0


def side_by_side(tasks, idle=idle_cores, settle_s=SETTLE_S):
    """Run the callables, each as soon as a core is idle and the first at once, and return their results.

    Simulations that outnumber the cores cost about a quarter more CPU each (24 runs of the aperture
    bench's edge deck on the eight cores took 23.5 CPU-s each against 18.9 alone), so a bench that
    shares the machine with other runs takes its cores as they come free. Only the time order of the
    runs depends on the machine's load; each run is the same."""
    tasks = list(tasks)
    results = [None] * len(tasks)
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        active, pending = {}, list(enumerate(tasks))
        while pending or active:
            if pending and (not active or idle() > 0):
                index, task = pending.pop(0)
                active[pool.submit(task)] = index
                if pending:
                    time.sleep(settle_s)
                continue
            done, _ = wait(active, timeout=settle_s * 5, return_when=FIRST_COMPLETED)
            for future in done:
                results[active.pop(future)] = future.result()
    return results
