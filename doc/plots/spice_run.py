"""Reruns a sign-off deck with wrdata added, and reads back its waveforms."""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy


class PlotError(Exception):
    pass


def find_run(out, bench):
    """The one run folder that `signoff sim ... --out OUT` left for a bench."""
    runs = sorted(path.parent for path in (pathlib.Path(out) / "spec" / bench).glob("*/run.sp"))
    if len(runs) != 1:
        raise PlotError(f"{out}: {len(runs)} runs of {bench}, expected one")
    return runs[0]


def conditions(deck_text):
    """'ss, 1.62 V, -40 C' from the sign-off's first line, '* run at ss, 1.62 V, -40 C, ...'."""
    match = re.match(r"\* run at ([^,\n]+), ([^,\n]+ V), ([^,\n]+ C)", deck_text)
    if not match:
        raise PlotError("the deck does not start with the sign-off's '* run at' line")
    return ", ".join(match.groups())


def saved_vector(deck_text, pattern):
    """The one vector of the deck's .save lines that matches a pattern, as the sign-off wrote it."""
    names = set()
    for line in deck_text.splitlines():
        if line.lower().startswith(".save"):
            names.update(re.findall(pattern, line))
    if len(names) != 1:
        raise PlotError(f"{len(names)} saved vectors match {pattern}, expected one")
    return names.pop()


def add_wrdata(deck_text, data, vectors, saves=()):
    """The deck with more .save lines before .control and a wrdata of the vectors after run."""
    lines = deck_text.splitlines()
    control = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise PlotError(f"{len(control)} .control lines, expected one")
    start = control[0]
    runs = [i for i, line in enumerate(lines[start:], start) if line.strip().lower() == "run"]
    if not runs:
        raise PlotError("no run line in the control block")

    write = ["set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(vectors)]
    lines[runs[0] + 1:runs[0] + 1] = write
    lines[start + 1:start + 1] = ["set num_threads=1"]
    lines[start:start] = [".save " + " ".join(saves)] if saves else []
    return "\n".join(lines) + "\n"


def read_wrdata(path, vectors):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, scale first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no data")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows)} lines")
    header = rows[0].split()
    if [name.lower() for name in header[1:]] != [name.lower() for name in vectors]:
        raise PlotError(f"{path}: columns {header[1:]}, expected {list(vectors)}")

    values = []
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled line") from None
        if len(numbers) != len(header) or not all(math.isfinite(x) for x in numbers):
            raise PlotError(f"{path}:{number}: {len(numbers)} numbers or a non-finite one")
        values.append(numbers)
    table = numpy.array(values).T
    return {name: column for name, column in zip(["scale"] + list(vectors), table)}


def printed(log_text, name):
    """A figure that the deck echoed as 'name = number', exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise PlotError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{name} = {found[0]}")
    return value


def rerun(out, bench, work, vectors, saves=()):
    """Copies the bench's run into WORK, adds wrdata, runs ngspice on one thread, and returns
    the columns, the log and the run's conditions."""
    run = find_run(out, bench)
    work = pathlib.Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    deck = (run / "run.sp").read_text()
    shutil.copy(run / "cells.spice", work / "cells.spice")

    # The sign-off's ngspice settings (hsa behaviour, one thread) live in its .spiceinit.
    init = pathlib.Path(out) / "spice" / ".spiceinit"
    if not init.is_file():
        raise PlotError(f"{init}: missing")
    shutil.copy(init, work / ".spiceinit")

    data = (work / "waves.txt").resolve()
    (work / "plot.sp").write_text(add_wrdata(deck, data, vectors, saves))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work.resolve()))
    with open(work / "plot.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=work, env=env, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = (work / "plot.log").read_text(errors="replace")
    if result.returncode != 0:
        raise PlotError(f"ngspice exited {result.returncode}, see {work / 'plot.log'}")
    if re.search(r"^Error|^\s*Error:", log_text, re.M):
        raise PlotError(f"ngspice reported an error, see {work / 'plot.log'}")
    return read_wrdata(data, vectors), log_text, conditions(deck)


def crossing(time, wave, level, rising, start, stop=math.inf):
    """Time of the first crossing of LEVEL in one direction between START and STOP, by linear
    interpolation."""
    time = numpy.asarray(time)
    wave = numpy.asarray(wave)
    above = wave > level
    edges = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    for i in numpy.flatnonzero(edges):
        t = time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
        if start <= t <= stop:
            return float(t)
    raise PlotError(f"no {'rising' if rising else 'falling'} crossing of {level} "
                    f"between {start} and {stop}")


def label_time_axes(axes):
    for ax in axes:
        ax.set_ylabel("V")
        ax.grid(alpha=0.3)
        ax.legend(loc="center right", fontsize=8)
    axes[-1].set_xlabel("time (ns)")


def save_figure(figure, png, script):
    figure.tight_layout()
    comment = f"Generated by doc/plots/{script} (make datasheet-plots)"
    figure.savefig(png, dpi=100, metadata={"Software": None, "Comment": comment})


def run_main(main, name):
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
