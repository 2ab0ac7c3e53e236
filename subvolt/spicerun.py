import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

# a run that printed any of these gave no result, whatever ngspice's exit code
FAILURES = re.compile(
    r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|doAnalyses|singular matrix"
    r"|no such vector|cannot open|can't find|unknown subckt|too (few|many) parameters).*$"
)


class SpiceError(RuntimeError):
    pass


def environment_file(name):
    """A path that signoff gives a command in SIGNOFF_<NAME>; a command run by hand fails without it."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if not value:
        raise SpiceError(f"SIGNOFF_{name.upper()} is not set: run this through signoff")
    path = Path(value)
    if not path.is_file():
        raise SpiceError(f"{path} does not exist")
    return path


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch section of the MOS models and a fixed seed."""
    if seed < 1:
        raise ValueError("a mismatch seed is 1 or more")
    text, sections = re.subn(r"(?im)^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+mos_(?:tt|ss|ff|sf|fs))\s*$", r"\1_mismatch", text)
    text, seeds = re.subn(r"(?im)^(\.options?\s+seed=)\d+", rf"\g<1>{seed}", text)
    if not sections or seeds != 1:
        raise SpiceError("the header has no MOS corner section or no seed option to draw a sample from")
    return text


def start(folder, name, body, header, netlist):
    """Start one deck in batch mode in folder, for finish() to wait for."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n.include \"{Path(header).resolve()}\"\n.include \"{Path(netlist).resolve()}\"\n{body}\n.end\n")
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    return process, log, folder / f"{name}.log", name


def finish(running):
    """Wait for a deck that start() began; returns ngspice's output, or raises SpiceError."""
    process, log, path, name = running
    code = process.wait()
    log.close()
    text = path.read_text(errors="replace")
    failures = [match.group(0).strip() for match in FAILURES.finditer(text)]
    if code != 0 or failures:
        reason = failures[0] if failures else f"exit code {code}"
        raise SpiceError(f"{name}: {reason}; see {path}")
    return text


def each(work, items):
    """work(item) for every item at once, each in a thread of its own, since each waits on an ngspice process;
    the results in the items' order, and the first error raised again once all have ended."""
    with ThreadPoolExecutor(max_workers=len(items)) as pool:
        futures = [pool.submit(work, item) for item in items]
        wait(futures)
    return [future.result() for future in futures]


def run(folder, name, body, header, netlist):
    """Run one deck in batch mode in folder; returns ngspice's output, or raises SpiceError."""
    return finish(start(folder, name, body, header, netlist))


def printed(log, name):
    """The value of the last 'name = number' line of a log."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
    if not found:
        raise SpiceError(f"no line '{name} = number' was printed")
    return float(found[-1])


def analysis_seconds(log):
    """ngspice's 'Total analysis time' of a run, as `rusage all` prints it."""
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise SpiceError("the run printed no 'Total analysis time': its deck needs `rusage all`")
    return float(found[-1])


def bench_main(characterise):
    """Run a block's characterisation in signoff's run folder and print its scalar figures; 1 on any failure."""
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SpiceError("SIGNOFF_DIR is not set: run this through signoff")
        figures = characterise(folder)
    except (SpiceError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if np.ndim(value) == 0:
            print(f"{name} = {value:.6g}")
    return 0
