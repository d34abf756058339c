"""The power account script on a small case with a known answer, and its analysis deck against
the power bench."""
import contextlib
import io
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "power_account.py"
sys.path.insert(0, str(ROOT / "benches"))

import power_account  # noqa: E402

VDD = 1.8
WINDOW = 80e-9
# rising swings in the window: WLEN 4 x 1.5 V and 0.5 V, DOUT0 2 x 1.7 V, the ctrl nodes 1 V
WLEN_RISES = 6.5
DOUT_RISES = 3.4


def uw(capacitance, rises):
    return capacitance * VDD * rises / WINDOW * 1e6


def read_waves(text):
    """Each vector of a waves file as a function of time."""
    waves = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        name, rest = words[0].lower(), words[1:]
        if rest[0] == "pwl":
            points = [power_account.number(word) for word in rest[1:]]
            times, values = numpy.array(points[0::2]), numpy.array(points[1::2])
            waves[name] = lambda t, times=times, values=values: numpy.interp(t, times, values)
        elif len(rest) == 3 and rest[1] == "*":
            scale, other = power_account.number(rest[0]), waves[rest[2].lower()]
            waves[name] = lambda t, scale=scale, other=other: scale * other(t)
        elif len(rest) == 1:
            waves[name] = lambda t, value=power_account.number(rest[0]): numpy.full_like(t, value)
        else:
            raise ValueError(f"waves line {number}: {line}")
    return waves


def breakpoints(text):
    times = {0.0, 125e-9}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[1] == "pwl":
            times.update(power_account.number(word) for word in words[2::2])
    return times


def write_raw(path, vectors, time):
    names = ["time"] + list(vectors)
    header = ["Title: power account case", "Date: stand-in", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(time)}",
              "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    table = numpy.column_stack([time] + [vectors[name] for name in vectors])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def run_script(*args):
    """The script's exit status, output and errors, run in this process for speed."""
    out, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(errors):
        try:
            status = power_account.main([str(arg) for arg in args])
        except power_account.AccountError as error:
            print(f"power_account: {error}", file=sys.stderr)
            status = 1
    return status, out.getvalue(), errors.getvalue()


def saved_lists(tmp_path, deck, cells):
    """The lists of vectors that the script gives the deck to save, one raw file each."""
    out = tmp_path / "account_vectors.cmd"
    status, _, errors = run_script("saves", "--out", out, deck, cells)
    assert status == 0, errors
    lists = {}
    for line in out.read_text().splitlines()[1:]:
        match = re.fullmatch(r"set account_vectors_(\d+) = \( (\$account_vectors_\d+ )?(.*?) ?\)", line)
        assert match, line
        lists.setdefault(int(match[1]), []).extend(match[3].split())
    assert sorted(lists) == list(range(power_account.LISTS))
    return [lists[index] for index in range(power_account.LISTS)]


def case(tmp_path, cells_text=None, waves_text=None, log_text=None, drop=(), raw=True):
    """The case's run folder, with the given changes: its deck, cells, log and raw files."""
    folder = tmp_path / "run"
    folder.mkdir()
    deck = folder / "run.sp"
    deck.write_text((CASES / "power_account_deck.sp").read_text())
    cells = folder / "cells.spice"
    cells.write_text(cells_text if cells_text is not None else
                     (CASES / "power_account_cells.spice").read_text())
    (folder / "run.log").write_text(log_text if log_text is not None else
                                    (CASES / "power_account_log.txt").read_text())
    if raw:
        text = waves_text if waves_text is not None else (CASES / "power_account_waves.txt").read_text()
        waves = read_waves(text)
        time = numpy.array(sorted(breakpoints(text) | set(numpy.linspace(0, 125e-9, 1251))))
        for index, names in enumerate(saved_lists(tmp_path, deck, cells)):
            vectors = {name: waves[name](time) if name in waves else numpy.zeros_like(time)
                       for name in names if name not in drop}
            write_raw(folder / f"account_{index}.raw", vectors, time)
    return folder


def account(tmp_path, run=None, **changes):
    return run_script("account", run or case(tmp_path, **changes))


def saves(folder, cells_text):
    (folder / "cells.spice").write_text(cells_text)
    out = folder.parent / "v.cmd"
    status, _, errors = run_script("saves", "--out", out, folder / "run.sp", folder / "cells.spice")
    return status, errors, out


ROWS = ("ctrl", "column", "bitlines", "write", "sense", "replica", "dout", "rowdec", "rowsw", "total")


def blocks(output):
    """Each row of the table, and each block's floor and largest overheads, as printed."""
    found, block, listing = {}, None, False
    for line in output.splitlines():
        row = re.match(rf"^\s*({'|'.join(ROWS)})\s+(-|\S+)" + r"\s+(-?[\d.]+)" * 4 + "$", line)
        item = re.match(r"^(\w+)?\s+(\S.*?)\s{2,}(-?[\d.]+)(\s|$)", line)
        if line.startswith("floor nets"):
            listing = True
        elif row and not listing:
            found[row[1]] = dict(zip(("channel", "floor", "overhead", "remainder"),
                                     (float(row[k]) for k in range(3, 7))), items=[])
            found[row[1]]["bench"] = None if row[2] == "-" else float(row[2])
        elif item and listing:
            block = item[1] or block
            found[block]["items"].append((item[2], float(item[3])))
    return found


def items(found, block):
    return dict(found[block]["items"])


# the known answer

def test_floor_is_the_wire_times_vdd_times_the_rising_swings(tmp_path):
    status, output, errors = account(tmp_path)
    assert status == 0, errors
    ctrl = items(blocks(output), "ctrl")
    # 10 fF of wire on WLEN: 6.5 V of rises, where the falls come to 5.0 V
    assert ctrl["floor"] == pytest.approx(uw(10e-15, WLEN_RISES), abs=6e-4)
    assert ctrl["floor"] == pytest.approx(1.4625, abs=6e-4)
    dout = items(blocks(output), "dout")
    assert dout["floor"] == pytest.approx(uw(20e-15, DOUT_RISES), abs=6e-4)


def test_power_is_the_drivers_charge_from_vdd(tmp_path):
    status, output, errors = account(tmp_path)
    assert status == 0, errors
    found = blocks(output)
    assert found["ctrl"]["channel"] == pytest.approx(VDD * 2e-6 * 1e6, abs=6e-4)
    assert found["dout"]["channel"] == pytest.approx(VDD * 1e-6 * 1e6, abs=6e-4)
    assert found["rowsw"]["channel"] == pytest.approx(0, abs=6e-4)
    assert found["total"]["channel"] == pytest.approx(5.4, abs=6e-4)
    assert found["ctrl"]["bench"] == 3.5 and found["dout"]["bench"] == 1.9
    assert found["column"]["bench"] == 0 and found["bitlines"]["bench"] is None
    assert re.search(r"^outside\s+3\.600\b", output, re.M)


def test_channel_counts_with_the_net_it_feeds(tmp_path):
    # the ctrl instance's driver feeds VSENSE in place of WLEN, as the sense header does
    cells = (CASES / "power_account_cells.spice").read_text().replace("WLEN VSS", "VSENSE VSS")
    cells = cells.replace("xctrl WLEN_I WLEN", "xctrl WLEN_I VSENSE").replace("xdout0 WLEN", "xdout0 VSENSE")
    waves = (CASES / "power_account_waves.txt").read_text().replace("v(xmac.wlen)", "v(xmac.vsense)")
    status, output, errors = account(tmp_path, cells_text=cells, waves_text=waves)
    assert status == 0, errors
    found = blocks(output)
    assert found["sense"]["channel"] == pytest.approx(3.6, abs=6e-4)
    assert found["column"]["channel"] == pytest.approx(3.6, abs=6e-4)
    assert found["ctrl"]["channel"] == pytest.approx(0, abs=6e-4)
    assert found["sense"]["floor"] == pytest.approx(0, abs=6e-4)
    assert items(found, "sense")["vsense"] == pytest.approx(uw(13.65e-15, WLEN_RISES), abs=6e-4)


def test_channel_into_a_net_of_no_block_fails(tmp_path):
    cells = (CASES / "power_account_cells.spice").read_text().replace(
        "xctrl WLEN_I WLEN", "xctrl WLEN WLEN_I")
    status, output, errors = account(tmp_path, cells_text=cells)
    assert status != 0 and not blocks(output)
    assert "wlen_i" in errors


def test_device_load_takes_intrinsic_junction_and_overlap_charge(tmp_path):
    status, output, errors = account(tmp_path)
    assert status == 0, errors
    found = blocks(output)
    # On WLEN: the latch PMOS's 2 fF of gate and 2 x 0.25 fF/um x 2 um of overlap, the latch
    # NMOS's 2 x 0.1 fF of overlap, and the drivers' drain overlap, 0.25 fF and 0.1 x 2 fF.
    ctrl = items(found, "ctrl")
    assert ctrl["load on wlen"] == pytest.approx(uw(3.65e-15, WLEN_RISES), abs=6e-4)
    # On DOUT0: drain overlap of 0.5 and 0.1 fF, and junctions of 1 and 0.5 fF.
    dout = items(found, "dout")
    assert dout["load on dout*"] == pytest.approx(uw(2.1e-15, DOUT_RISES), abs=6e-4)
    others = sum(uw(c, 1.0) for c in (5e-15, 4e-15, 3e-15, 2e-15, 1e-15))
    assert found["ctrl"]["overhead"] == pytest.approx(uw(3.65e-15, WLEN_RISES) + others, abs=1e-3)
    assert found["ctrl"]["remainder"] == pytest.approx(
        3.6 - uw(10e-15, WLEN_RISES) - uw(3.65e-15, WLEN_RISES) - others, abs=1e-3)
    assert found["dout"]["remainder"] == pytest.approx(
        1.8 - uw(20e-15, DOUT_RISES) - uw(2.1e-15, DOUT_RISES), abs=1e-3)


def test_coupling_counts_the_charge_across_it(tmp_path):
    # ALPHA rises 1 V with BETA and as EPSILON falls 1 V, through 1 fF to each
    cells = (CASES / "power_account_cells.spice").read_text().replace(
        "cepsilon epsilon VSS 1f", "cepsilon epsilon VSS 1f\ncab alpha beta 1f\ncae alpha epsilon 1f")
    waves = (CASES / "power_account_waves.txt").read_text().replace(
        "v(xmac.xctrl.epsilon) pwl 0 0 49.95n 0 50.05n 1 125n 1",
        "v(xmac.xctrl.epsilon) pwl 0 1 49.95n 1 50.05n 0 125n 0")
    status, output, errors = account(tmp_path, cells_text=cells, waves_text=waves)
    assert status == 0, errors
    ctrl = items(blocks(output), "ctrl")
    assert ctrl["xctrl.alpha"] == pytest.approx(uw(5e-15, 1.0) + uw(1e-15, 2.0), abs=6e-4)
    assert ctrl["xctrl.beta"] == pytest.approx(uw(4e-15, 1.0), abs=6e-4)
    assert ctrl.get("xctrl.epsilon", 0.0) == pytest.approx(0, abs=6e-4)
    others = uw(3e-15, 1.0) + uw(2e-15, 1.0)
    assert blocks(output)["ctrl"]["overhead"] == pytest.approx(uw(3.65e-15, WLEN_RISES) + uw(7e-15, 1.0) +
                                             uw(4e-15, 1.0) + others, abs=1e-3)


def test_disturbance_counts_above_ground_and_a_full_rise_from_its_low(tmp_path):
    # ALPHA bumps from -0.5 to 0.5 V, under half VDD, and BETA rises from -0.5 to 1.5 V
    waves = (CASES / "power_account_waves.txt").read_text().replace(
        "v(xmac.xctrl.alpha) pwl 0 0 49.95n 0 50.05n 1 125n 1",
        "v(xmac.xctrl.alpha) pwl 0 -0.5 49.95n -0.5 50.05n 0.5 125n 0.5").replace(
        "v(xmac.xctrl.beta) pwl 0 0 49.95n 0 50.05n 1 125n 1",
        "v(xmac.xctrl.beta) pwl 0 -0.5 49.95n -0.5 50.05n 1.5 125n 1.5")
    status, output, errors = account(tmp_path, waves_text=waves)
    assert status == 0, errors
    ctrl = items(blocks(output), "ctrl")
    assert ctrl["xctrl.alpha"] == pytest.approx(uw(5e-15, 0.5), abs=6e-4)
    assert ctrl["xctrl.beta"] == pytest.approx(uw(4e-15, 2.0), abs=6e-4)


def test_vddl_counts_only_when_it_delivers(tmp_path):
    log = (CASES / "power_account_log.txt").read_text().replace("vddl_uw = -10", "vddl_uw = 2.5")
    status, output, errors = account(tmp_path, log_text=log)
    assert status == 0, errors
    assert blocks(output)["rowsw"]["channel"] == pytest.approx(2.5, abs=6e-4)


def test_current_into_vdd_counts_against_the_block(tmp_path):
    # WLEN held above VDD sends the driver's current back into VDD
    waves = re.sub(r"^v\(xmac\.wlen\) .*$", "v(xmac.wlen) 1.9",
                   (CASES / "power_account_waves.txt").read_text(), flags=re.M)
    status, output, errors = account(tmp_path, waves_text=waves)
    assert status == 0, errors
    assert blocks(output)["ctrl"]["channel"] == pytest.approx(-3.6, abs=6e-4)


def test_node_with_no_crossing_current_leaves_no_remainder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    lists = range(power_account.LISTS)
    control = [".control",
               f"shell {sys.executable} {SCRIPT} saves --out account_vectors.cmd run.sp cells.spice",
               "source account_vectors.cmd"]
    control += [f"save $account_vectors_{k}" for k in lists] + ["save i(vsup)", "run"]
    control += [f"write account_{k}.raw $account_vectors_{k}" for k in lists]
    control += ["let delivered = -v(vdd)*i(vsup)", "meas tran supplied avg delivered from=45n to=125n",
                "let power_uw = supplied*1e6", 'echo "power_uw = $&power_uw"']
    control += [f'echo "{name} = 0"' for name in power_account.BENCH_FIGURES if name != "power_uw"]
    control += [".endc", ".end"]
    deck = (CASES / "power_account_switch.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (folder / "run.sp").write_text(deck + "\n".join(control) + "\n")
    (folder / "cells.spice").write_text((CASES / "power_account_switch_cells.spice").read_text())
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, stdin=subprocess.DEVNULL)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0 and "Error" not in result.stdout + result.stderr, result.stdout[-2000:]
    supplied = float(re.search(r"^power_uw = (\S+)$", result.stdout, re.M)[1])

    status, output, errors = account(tmp_path, run=folder)
    assert status == 0, errors
    ctrl = blocks(output)["ctrl"]
    assert ctrl["channel"] == pytest.approx(supplied, rel=2e-3)
    # a PMOS's charges with their signs as BSIM4 gives them would leave about a tenth over
    assert abs(ctrl["remainder"]) < 0.01 * supplied
    assert ctrl["overhead"] == pytest.approx(supplied, rel=0.01)


# the largest contributors, in both orders

@pytest.mark.parametrize("caps", [(5, 4, 3, 2, 1), (1, 2, 3, 4, 5), (2, 5, 1, 4, 3)])
def test_largest_contributors_are_shown_first(tmp_path, caps):
    names = ("alpha", "beta", "gamma", "delta", "epsilon")
    cells = (CASES / "power_account_cells.spice").read_text()
    for name, value in zip(names, caps):
        cells = re.sub(rf"^c{name} {name} VSS \d+f$", f"c{name} {name} VSS {value}f", cells, flags=re.M)
    status, output, errors = account(tmp_path, cells_text=cells)
    assert status == 0, errors
    ranked = [("load on wlen", uw(3.65e-15, WLEN_RISES))] + sorted(
        ((f"xctrl.{name}", uw(value * 1e-15, 1.0)) for name, value in zip(names, caps)),
        key=lambda item: -item[1])
    listed = blocks(output)["ctrl"]["items"]
    assert listed[0][0] == "floor"
    shown = listed[1:]
    assert [name for name, _ in shown] == [name for name, _ in ranked[:power_account.SHOWN]]
    assert [value for _, value in shown] == pytest.approx(
        [value for _, value in ranked[:power_account.SHOWN]], abs=6e-4)


# missing or garbled input

def test_missing_raw_file_fails(tmp_path):
    status, output, errors = account(tmp_path, raw=False)
    assert status != 0 and not blocks(output)
    assert "raw file" in errors


def test_one_missing_list_of_the_raw_files_fails(tmp_path):
    folder = case(tmp_path)
    (folder / "account_3.raw").unlink()
    status, output, errors = account(tmp_path, run=folder)
    assert status != 0 and not blocks(output)
    assert "account_3.raw" in errors


@pytest.mark.parametrize("line", [
    "l1 WLEN VSS 1n",
    "cbad WLEN VSS",
    "xbad WLEN VDD VSS nothing",
    "XQ O I VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15",
    "XM O I VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2",
    "cm WLEN VSS 1f m=2",
    "rleak WLEN VSS 1meg",
])
def test_netlist_line_that_cannot_be_read_fails(tmp_path, line):
    cells = (CASES / "power_account_cells.spice").read_text().replace(
        "cwire WLEN VSS 10f", "cwire WLEN VSS 10f\n" + line)
    status, errors, out = saves(case(tmp_path, raw=False), cells)
    assert status != 0 and not out.exists()
    assert "cells.spice" in errors


@pytest.mark.parametrize("vector", [
    "v(xmac.wlen)",
    "@m.xmac.xdout0.xp.msky130_fd_pr__pfet_01v8[qg]",
    "@m.xmac.xctrl.xp.msky130_fd_pr__pfet_01v8[id]",
    "i(vovlg_pfet_01v8)",
])
def test_vector_missing_from_the_raw_file_fails(tmp_path, vector):
    status, output, errors = account(tmp_path, drop=(vector,))
    assert status != 0 and not blocks(output)
    assert "no vector" in errors and vector in errors


def test_device_flavour_without_a_fixture_fails(tmp_path):
    cells = (CASES / "power_account_cells.spice").read_text().replace(
        "cwire WLEN VSS 10f", "cwire WLEN VSS 10f\nXQ WLEN DOUT0 VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5")
    status, output, errors = account(tmp_path, cells_text=cells)
    assert status != 0 and not blocks(output)
    assert "nfet_03v3_nvt" in errors


@pytest.mark.parametrize("figure", ["power_uw", "vddl_uw", "ctrl_uw"])
def test_figure_missing_from_the_log_fails(tmp_path, figure):
    log = re.sub(rf"^{figure} = .*\n", "", (CASES / "power_account_log.txt").read_text(), flags=re.M)
    status, output, errors = account(tmp_path, log_text=log)
    assert status != 0 and not blocks(output)
    assert figure in errors


def test_truncated_raw_file_fails(tmp_path):
    # through the command line, as make runs it
    folder = case(tmp_path)
    raw = folder / "account_0.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    result = subprocess.run([sys.executable, str(SCRIPT), "account", str(folder)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and not blocks(result.stdout)
    assert "bytes of data" in result.stderr


def test_macro_node_of_no_block_fails(tmp_path):
    cells = (CASES / "power_account_cells.spice").read_text().replace(
        "cwire WLEN VSS 10f", "cwire WLEN VSS 10f\ncstray STRAY VSS 1f")
    status, errors, out = saves(case(tmp_path, raw=False), cells)
    assert status != 0 and not out.exists()
    assert "xmac.stray" in errors


# the saves and the analysis deck

def test_saves_list_what_the_account_reads(tmp_path):
    folder = case(tmp_path, raw=False)
    lists = saved_lists(tmp_path, folder / "run.sp", folder / "cells.spice")
    vectors = lists[0]
    assert all(part == ["v(vdd)"] for part in lists[1:])
    assert "v(xmac.wlen)" in vectors and "v(dout0)" in vectors
    assert "@m.xmac.xctrl.xp.msky130_fd_pr__pfet_01v8[id]" in vectors
    assert "@m.xmac.xctrl.xn.msky130_fd_pr__nfet_01v8[id]" not in vectors
    assert "@m.xmac.xdout0.xn.msky130_fd_pr__nfet_01v8[capbd]" in vectors
    assert "@m.xmac.xdout0.xn.msky130_fd_pr__nfet_01v8[capbs]" not in vectors
    assert "i(vovlg_nfet_01v8)" in vectors and "v(ovl_pfet_01v8_d)" in vectors
    # the driver's input, across its overlap, but no node that no block device touches
    assert "v(wlen_i)" in vectors and "v(vdd_s)" not in vectors


def test_long_lists_are_split_under_the_line_limit(tmp_path):
    # 200 ctrl nodes of wire alone and their saves, past one list of 960 words
    folder = case(tmp_path, raw=False)
    extra = "".join(f"cn{i} n{chr(97 + i % 26)}{chr(97 + i // 26)} VSS 1f\n" for i in range(200))
    cells = (CASES / "power_account_cells.spice").read_text().replace(
        "calpha alpha VSS 5f\n", "calpha alpha VSS 5f\n" + extra)
    (folder / "cells.spice").write_text(cells)
    lists = saved_lists(tmp_path, folder / "run.sp", folder / "cells.spice")
    assert all(len(part) <= power_account.LIST_WORDS for part in lists)
    assert sum(len(part) for part in lists if part != ["v(vdd)"]) > 200


def deck_lines(path):
    return [line.strip() for line in path.read_text().splitlines()[1:]
            if line.strip() and not line.startswith("*")]


def test_analysis_deck_runs_the_power_bench(tmp_path):
    bench = deck_lines(ROOT / "benches" / "power.sp")
    analysis = deck_lines(ROOT / "benches" / "power_account.sp")
    stimulus = bench[:bench.index(".control")]
    assert analysis[:len(stimulus)] == stimulus
    control = [line for line in bench[bench.index(".control"):] if line.startswith(".include")]
    rest = analysis[analysis.index(".control"):]
    assert [line for line in rest if line.startswith(".include")] == control

    # every list saved before the run and written after it, before the bench's sums
    lists = range(power_account.LISTS)
    saved = [rest.index(f"save $account_vectors_{k}") for k in lists]
    written = [rest.index(f"write account_{k}.raw $account_vectors_{k}") for k in lists]
    assert rest.index("source account_vectors.cmd") < min(saved)
    assert max(saved) < rest.index("run") < min(written)
    assert max(written) < rest.index(".include $ROOT/benches/supply_sums.sp")
    assert not any(re.match(r"(save|write) .*account_vectors_(\d+)", line) and
                   int(re.findall(r"\d+", line.split()[-1])[-1]) >= power_account.LISTS for line in rest)


def test_sign_off_runs_the_power_bench_and_not_the_analysis_deck():
    text = (ROOT / "signoff" / "seastore.toml").read_text()
    config = tomllib.loads(text)
    power = [bench for bench in config["bench"] if bench["name"] == "power"]
    assert len(power) == 1 and power[0]["deck"] == "$power_deck"
    assert config["vars"]["power_deck"] == "benches/power.sp"
    assert "power_account" not in text
