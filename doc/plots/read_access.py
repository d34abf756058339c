#!/usr/bin/env python3
"""A read of ones and then of zeros, CLK to DOUT, from a run of the read bench."""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from spice_run import PlotError, crossing, label_time_axes, printed, rerun, run_main, save_figure

BITS = range(16)
# the read bench reads row 12 (all ones) in cycle 3 and row 3 (all zeros) in cycle 4
ROW_ONES, ROW_ZEROS = 12, 3
CYCLE_ONES, CYCLE_ZEROS = 3, 4


def access(waves, scale):
    """CLK rise of each read cycle, and the slowest DOUT bit rising in the read of ones and
    falling in the read of zeros, as (bit, CLK edge, DOUT edge)."""
    tc = waves["v(kclk)"][0]
    t0 = waves["v(kstart)"][0]
    half = waves["v(kvdd)"][0] / 2
    reads = []
    for cycle, rising in ((CYCLE_ONES, True), (CYCLE_ZEROS, False)):
        start = t0 + cycle * tc
        clk = crossing(scale, waves["v(clk)"], half, True, start - 0.5e-9, start + tc)
        edges = [(crossing(scale, waves[f"v(dout{b})"], half, rising, clk, start + tc), b)
                 for b in BITS]
        edge, bit = max(edges)
        reads.append((bit, clk, edge))
    return reads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="the read bench's signoff sim folder")
    parser.add_argument("--work", required=True, help="folder for the rerun")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    lines = [f"v(xmac.wl{ROW_ONES})", f"v(xmac.wl{ROW_ZEROS})"] + \
        [f"v(xmac.xcol{b}.bl)" for b in BITS]
    vectors = ["v(kclk)", "v(kstart)", "v(kvdd)", "v(clk)", "v(xmac.len)"] + lines + \
        [f"v(dout{b})" for b in BITS] + [f"v(xmac.so{b})" for b in BITS]
    waves, log, where = rerun(args.out, "read", args.work, vectors, saves=lines)
    scale = waves["scale"]

    (up_bit, clk_up, up), (down_bit, clk_down, down) = access(waves, scale)
    rise_ns = (up - clk_up) * 1e9
    fall_ns = (down - clk_down) * 1e9
    # The edges must agree with the bench's own figures, or the plot shows another measure.
    for name, value in (("rise_ns", rise_ns), ("fall_ns", fall_ns)):
        bench = printed(log, name)
        if abs(value - bench) > 0.005:
            raise PlotError(f"{name}: {value:.4f} ns from the waves, bench printed {bench:.4f}")
    access_ns = printed(log, "access_ns")

    tc = waves["v(kclk)"][0]
    t0 = waves["v(kstart)"][0]
    window = (scale > t0 + CYCLE_ONES * tc - 1e-9) & (scale < t0 + (CYCLE_ZEROS + 1) * tc)
    t = scale[window] * 1e9

    def wave(name):
        return waves[name][window]

    figure, axes = plt.subplots(5, 1, figsize=(8, 8), sharex=True)
    axes[0].plot(t, wave("v(clk)"), color="black", label="CLK")
    axes[1].plot(t, wave(f"v(xmac.wl{ROW_ONES})"), label=f"WL{ROW_ONES} (ones)")
    axes[1].plot(t, wave(f"v(xmac.wl{ROW_ZEROS})"), label=f"WL{ROW_ZEROS} (zeros)")
    axes[2].plot(t, wave(f"v(xmac.xcol{down_bit}.bl)"), label=f"BL of bit {down_bit}")
    axes[2].plot(t, wave(f"v(xmac.so{down_bit})"), label=f"SO{down_bit}")
    axes[3].plot(t, wave("v(xmac.len)"), color="tab:green", label="LEN")
    if up_bit == down_bit:
        axes[4].plot(t, wave(f"v(dout{up_bit})"), label=f"DOUT{up_bit}, slowest rise and fall")
    else:
        axes[4].plot(t, wave(f"v(dout{up_bit})"), label=f"DOUT{up_bit}, slowest rise")
        axes[4].plot(t, wave(f"v(dout{down_bit})"), label=f"DOUT{down_bit}, slowest fall")

    half = waves["v(kvdd)"][0] / 2
    for clk, edge, ns in ((clk_up, up, rise_ns), (clk_down, down, fall_ns)):
        for ax in axes:
            ax.axvline(clk * 1e9, color="grey", lw=0.6, ls=":")
        axes[4].annotate("", xy=(edge * 1e9, half), xytext=(clk * 1e9, half),
                         arrowprops={"arrowstyle": "<->", "lw": 0.8})
        axes[4].text((clk + edge) / 2 * 1e9, half + 0.12, f"{ns:.3f} ns", ha="center",
                     fontsize=8)

    label_time_axes(axes)
    figure.suptitle(f"Read at {where}, nominal devices, extracted column: "
                    f"access {access_ns:.3f} ns", fontsize=10)
    save_figure(figure, args.png, "read_access.py")
    return 0


if __name__ == "__main__":
    run_main(main, "read_access")
