#!/usr/bin/env python3
"""Butterfly curves of the 5T and the iso-area 6T from a run of the rsnm bench."""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches
import matplotlib.pyplot as plt
import numpy

from spice_run import PlotError, printed, rerun, run_main, save_figure

# half cells of the rsnm bench: the first copy is forced on QB, the second on Q
CELLS = (("5T", "x51", "x52", "rsnm_mv"), ("Iso-area 6T", "x61", "x62", "rsnm6t_mv"))


def squares(c, forced_qb, forced_q):
    """Largest square of each lobe as (Q, QB, side) of its lower left corner, lobe with Q low
    first. Both copies sit on the same line Q - QB = c at each point, so a square with its
    diagonal on that line has a side of half the difference of Q + QB between the curves."""
    c = numpy.asarray(c)
    q1, qb1 = (numpy.asarray(x) for x in forced_qb)
    q2, qb2 = (numpy.asarray(x) for x in forced_q)
    side = ((q2 + qb2) - (q1 + qb1)) / 2

    # metastable point, from the sign changes in the middle half of the sweep only
    middle = numpy.abs(c[:-1]) < 0.5 * c.max()
    falls = (side[:-1] > 0) & (side[1:] <= 0) & middle
    if not falls.any():
        raise PlotError("the curves do not cross in the middle of the sweep: one stable state")
    low = c < c[:-1][falls].mean()

    result = []
    for lobe, sign in ((low, 1), (~low, -1)):
        i = int(numpy.argmax(numpy.where(lobe, sign * side, -numpy.inf)))
        if sign * side[i] <= 0:
            raise PlotError("a lobe has no square")
        if sign > 0:
            result.append((float(q1[i]), float(qb1[i]), float(side[i])))
        else:
            result.append((float(q2[i]), float(qb2[i]), float(-side[i])))
    return result


def read_margin(lobes):
    """The smaller lobe's square side in mV."""
    return 1000 * min(side for _, _, side in lobes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="the rsnm bench's signoff sim folder")
    parser.add_argument("--work", required=True, help="folder for the rerun")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    vectors = ["v(c)"] + [f"v({cell}.{node})" for _, a, b, _ in CELLS for cell in (a, b)
                          for node in ("q", "qb")]
    waves, log, where = rerun(args.out, "rsnm", args.work, vectors)
    c = waves["v(c)"]
    vdd = float(c.max())

    figure, axes = plt.subplots(1, 2, figsize=(8, 4.3))
    for ax, (label, forced_qb, forced_q, figure_name) in zip(axes, CELLS):
        curve_a = (waves[f"v({forced_qb}.q)"], waves[f"v({forced_qb}.qb)"])
        curve_b = (waves[f"v({forced_q}.q)"], waves[f"v({forced_q}.qb)"])
        ax.plot(*curve_a, color="tab:blue", label="Q driven by QB")
        ax.plot(*curve_b, color="tab:orange", label="QB driven by Q")

        lobes = squares(c, curve_a, curve_b)
        margin = read_margin(lobes)
        bench = printed(log, figure_name)
        # The square must agree with the bench's own figure, or the plot shows another measure.
        if abs(margin - bench) > 1.0:
            raise PlotError(f"{label}: square of {margin:.1f} mV, bench printed {bench:.1f} mV")
        for q, qb, side in lobes:
            smaller = 1000 * side == margin
            ax.add_patch(matplotlib.patches.Rectangle(
                (q, qb), side, side, fill=False, color="black", lw=1.5 if smaller else 0.8,
                ls="-" if smaller else "--"))

        ax.set_title(f"{label}, read margin {bench:.0f} mV")
        ax.set_xlim(0, vdd)
        ax.set_ylim(0, vdd)
        ax.set_aspect("equal")
        ax.set_xlabel("Q (V)")
        ax.set_ylabel("QB (V)")
        ax.grid(alpha=0.3)
        ax.legend(loc="upper right", fontsize=8)

    figure.suptitle(f"Read butterfly curves, {where}, nominal devices, schematic cells",
                    fontsize=10)
    save_figure(figure, args.png, "butterfly.py")
    return 0


if __name__ == "__main__":
    run_main(main, "butterfly")
