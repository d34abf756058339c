"""The pattern bench's PWL inputs against the stepped stimulus they replace."""
import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pattern_stimulus.py"
DECK = ROOT / "benches" / "pattern_stimulus.sp"

sys.path.insert(0, str(SCRIPT.parent))
import pattern_stimulus  # noqa: E402

TSTART = 5e-9
TSKEW = 0.3e-9
TEDGE = 0.1e-9
VDD = 1.8


# the bench's former floor() stimulus, line for line
def former_levels(n):
    phase = math.floor(n / 16)
    word = n - 16 * math.floor(n / 16)

    def bitof(x, k):
        return math.floor(x / 2**k) - 2 * math.floor(x / 2 ** (k + 1))

    def checker(w, b):
        return (w + b) - 2 * math.floor((w + b) / 2)

    levels = {"we_s": int((phase < 1) + (phase > 1) * (phase < 3) + (phase > 3) * (phase < 5))}
    for k in range(4):
        levels[f"a{k}_s"] = bitof(word, k)
    for b in range(16):
        levels[f"d{b}_s"] = int((phase < 1) * checker(word, b)
                                + (phase > 1) * (phase < 3) * (1 - checker(word, b))
                                + (phase > 3) * (phase < 5) * (abs(word - b) < 0.5))
    return levels


def sources(text, tclk):
    """PWL sources of a deck as {node: [(time, volts)]}, with the bench parameters put in."""
    def value(token):
        token = token.strip("{}")
        token = re.sub(r"change\((\d+)\)", r"(tstart + \1*tclk + tskew)", token)
        return eval(token, {}, {"tstart": TSTART, "tskew": TSKEW, "tedge": TEDGE,
                                "tclk": tclk, "vdd": VDD})

    joined = re.sub(r"\n\+ ", " ", text)
    found = {}
    for match in re.finditer(r"^v\w+ (\w+) 0 pwl\((.*)\)$", joined, re.M):
        tokens = re.findall(r"\{[^}]*\}|\S+", match.group(2))
        if len(tokens) % 2:
            raise ValueError(f"odd number of PWL values on {match.group(1)}")
        points = [(value(t), value(v)) for t, v in zip(tokens[::2], tokens[1::2])]
        times = [t for t, _ in points]
        if times != sorted(times) or len(set(times)) != len(times):
            raise ValueError(f"PWL times of {match.group(1)} do not rise")
        found[match.group(1)] = points
    return found


def at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


@pytest.mark.parametrize("tclk", [10e-9, 6.667e-9])
def test_levels_at_every_clock_rise_match_the_former_stimulus(tclk):
    found = sources(pattern_stimulus.deck(), tclk)
    assert sorted(found) == sorted(former_levels(0))
    for n in range(pattern_stimulus.CYCLES):
        rise = TSTART + n * tclk
        for node, level in former_levels(n).items():
            assert at(found[node], rise) == pytest.approx(VDD * level), (node, n)


def test_edges_start_tskew_after_the_clock_rise():
    tclk = 6.667e-9
    found = sources(pattern_stimulus.deck(), tclk)
    change = TSTART + 16 * tclk + TSKEW
    # A0 falls into cycle 17, WE falls into the first read phase
    assert at(found["a0_s"], change - 1e-12) == pytest.approx(0)
    assert at(found["a0_s"], change + TEDGE) == pytest.approx(VDD)
    assert at(found["a0_s"], change + TEDGE / 2) == pytest.approx(VDD / 2)
    change = TSTART + 15 * tclk + TSKEW
    assert at(found["we_s"], change) == pytest.approx(VDD)
    assert at(found["we_s"], change + TEDGE) == pytest.approx(0)


def test_edge_counts():
    text = pattern_stimulus.deck()
    found = sources(text, 10e-9)
    edges = {node: (len(points) - 1) // 2 for node, points in found.items()}
    assert edges["a0_s"] == 112
    assert edges["a3_s"] == 14
    assert edges["we_s"] == 5
    # bit 0: checkerboard ending at 1, back to 0, inverse from 1 to 0, walk at word 0
    assert edges["d0_s"] == 15 + 1 + 1 + 15 + 2
    # bit 15: checkerboard from 1 to 0, inverse from 0 to 1, back to 0, walk at word 15
    assert edges["d15_s"] == 15 + 15 + 1 + 2


def test_committed_deck_is_current():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_stale_or_missing_deck_fails(tmp_path):
    stale = tmp_path / "stale.sp"
    stale.write_text(DECK.read_text().replace("{change(15)}", "{change(14)}", 1))
    assert pattern_stimulus.main(["--check", "--output", str(stale)]) == 1
    assert pattern_stimulus.main(["--check", "--output", str(tmp_path / "missing.sp")]) == 1


def test_garbled_deck_is_refused():
    with pytest.raises(ValueError):
        sources("vd0 d0_s 0 pwl(0 0 {change(1)})\n", 10e-9)
    with pytest.raises(ValueError):
        sources("vd0 d0_s 0 pwl(0 0 {change(2)} 0 {change(1)} {vdd})\n", 10e-9)
