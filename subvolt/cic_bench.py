import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from subvolt.figures import print_figures

RTL = ("rtl/cic3.sv",)

# figure, top, bench source, miss line (its group, where it has one, is the miss's weight), the
# counts printed before the figure, each at least 1
BENCHES = (
    ("failures", "cic3_tb", "tb/cic3_tb.sv", re.compile(r"fail: \S.*"), ("checks", "words")),
    ("unknown_outputs", "cic3_reset_tb", "tb/cic3_reset_tb.sv", re.compile(r"unknown: \S.*, bits=([1-9]\d*)"),
     ("checks",)),
)
COUNT = re.compile(r"(\w+) = (\d+)")


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(folder, top, sources):
    """Compile sources with top in folder and run them; returns what the simulation printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    # the bench comes first, so that the rtl takes its timescale
    built = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *sources],
                           capture_output=True, text=True)
    (folder / f"{top}_compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise BenchError(f"{top} does not compile:\n{built.stdout}{built.stderr}")
    run = subprocess.run([vvp, "-n", image.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{top} stopped with code {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def summary(text, figure, miss, counted):
    """The figure that a bench prints last as 'figure = N', checked against its miss lines."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    counts, misses, weight = {}, [], 0
    for line in lines:
        found = miss.fullmatch(line)
        if found:
            misses.append(line)
            weight += int(found.group(1)) if found.groups() else 1
            continue
        found = COUNT.fullmatch(line)
        if found is None or found.group(1) not in (*counted, figure):
            raise BenchError(f"unparsed line: {line!r}")
        if found.group(1) in counts:
            raise BenchError(f"{found.group(1)} is printed twice")
        counts[found.group(1)] = int(found.group(2))
    if not lines or not lines[-1].startswith(f"{figure} = "):
        raise BenchError(f"the bench did not end with its summary '{figure} = N'")
    for name in counted:
        if counts.get(name, 0) < 1:
            raise BenchError(f"the bench printed no {name}, or none were made")
    if counts[figure] != weight:
        raise BenchError(f"{figure} = {counts[figure]}, but the miss lines add up to {weight}")
    return counts[figure], counts, misses


def cic_bench(folder):
    figures = {}
    for figure, top, bench, miss, counted in BENCHES:
        value, counts, misses = summary(simulate(folder, top, (bench, *RTL)), figure, miss, counted)
        for line in misses:
            print(f"{top}: {line}", file=sys.stderr)
        print(f"{top}: " + ", ".join(f"{name} {count}" for name, count in counts.items()), file=sys.stderr)
        figures[figure] = value
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/cic_bench"))
    return print_figures(lambda: cic_bench(folder), (BenchError, OSError))


if __name__ == "__main__":
    sys.exit(main())
