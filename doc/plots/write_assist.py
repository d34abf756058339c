#!/usr/bin/env python3
"""A write of 1 and then of 0 with the row supply collapsed, from a run of the write bench."""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from spice_run import find_run, label_time_axes, printed, rerun, run_main, save_figure, saved_vector

# the write bench writes 1 in cycle 0 and 0 in cycle 1 into row 5
ROW = 5
FIRST_CYCLE, LAST_CYCLE = 0, 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="the write bench's signoff sim folder")
    parser.add_argument("--work", required=True, help="folder for the rerun")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    # The extraction renames the cell's nodes (xcell5.q becomes xcell5_q), so the names are
    # taken from the deck's own .save lines.
    deck = (find_run(args.out, "write") / "run.sp").read_text()
    q = saved_vector(deck, rf"v\(xcol0\.xcell{ROW}[._]q\)")
    qb = saved_vector(deck, rf"v\(xcol0\.xcell{ROW}[._]qb\)")

    vectors = ["v(kclk)", "v(kstart)", "v(kvddl)", "v(wr_i)", "v(clp)", f"v(wl{ROW})",
               f"v(vddc{ROW})", q, qb]
    waves, log, where = rerun(args.out, "write", args.work, vectors, saves=["v(wr_i)"])
    write1 = printed(log, "write1_ns")
    write0 = printed(log, "write0_ns")
    bias = printed(log, "forward_bias_v")

    scale = waves["scale"]
    tc = waves["v(kclk)"][0]
    t0 = waves["v(kstart)"][0]
    window = (scale > t0 + FIRST_CYCLE * tc - 1e-9) & (scale < t0 + (LAST_CYCLE + 1) * tc)
    t = scale[window] * 1e9

    def wave(name):
        return waves[name][window]

    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(t, wave("v(wr_i)"), color="black", label="WR_I")
    axes[0].plot(t, wave("v(clp)"), color="tab:purple", label="CLP")
    axes[1].plot(t, wave(f"v(wl{ROW})"), label=f"WL{ROW}")
    axes[1].plot(t, wave(f"v(vddc{ROW})"), color="tab:red", label=f"VDDC{ROW}")
    axes[1].axhline(waves["v(kvddl)"][0], color="tab:red", lw=0.8, ls="--", label="VDDL")
    axes[2].plot(t, wave(q), label="Q")
    axes[2].plot(t, wave(qb), label="QB")

    axes[2].set_title(f"WL at 50% to Q at 90% of VDDC{ROW} in the write of 1, {write1:.3f} ns, "
                      f"and to 10% in the write of 0, {write0:.3f} ns", fontsize=9)

    label_time_axes(axes)
    figure.suptitle(f"Write at {where}, nominal devices, extracted column: "
                    f"largest forward bias {bias:.3f} V", fontsize=10)
    save_figure(figure, args.png, "write_assist.py")
    return 0


if __name__ == "__main__":
    run_main(main, "write_assist")
