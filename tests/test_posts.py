"""The benches' post scripts end to end: a run folder with a known answer, and a missing or garbled one, which
must fail (exit code 1)."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def post(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), str(folder)], capture_output=True, text=True)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line
            and not line.startswith("*")}


def test_startup_post_known_answer_and_failure(tmp_path):
    (tmp_path / "run.log").write_text("".join(f"g_{k}             =  {v}\n" for k, v in
                                              enumerate([0.3, 0.9, 1.02, 1.03, 1.03, 1.03, 1.03])))
    result = post("startup_post.py", tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout)["settle_cycles"] == 3
    (tmp_path / "run.log").write_text("g_0 = nan-ish\n")
    assert post("startup_post.py", tmp_path).returncode == 1
    assert post("startup_post.py", tmp_path / "absent").returncode == 1


def test_residue_post_known_answer(tmp_path):
    vins = [-0.3, -0.1, 0.0, 0.1, 0.3]
    counts = [sum(v > t for t in (-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125)) for v in vins]
    residues = [4 * v - (n - 3) * 0.5 - 0.05 for v, n in zip(vins, counts)]
    residues[2] += 0.01
    earlier = [r + (0.0007 if k == 3 else -0.0002) for k, r in enumerate(residues)]   # 0.7 mV droop at level 3
    lines = [f"r_{k} = {r}\nn_{k} = {n}\nvin_{k} = {v}\nref_{k} = 0.5\nrq_{k} = {q}\n"
             for k, (r, n, v, q) in enumerate(zip(residues, counts, vins, earlier))]
    (tmp_path / "run.log").write_text("".join(lines))
    result = post("residue_post.py", tmp_path)
    assert result.returncode == 0
    got = figures(result.stdout)
    assert got["residue_err_pct"] == pytest.approx(0.8, abs=0.01)     # 10 mV less its 2 mV share of the offset
    assert got["residue_offset_mv"] == pytest.approx(-48, abs=0.01)
    assert got["droop_mv"] == pytest.approx(0.7, abs=0.001)
    (tmp_path / "run.log").write_text("".join(lines[:-1]) + lines[-1].split("rq_")[0])     # one earlier reading lost
    assert post("residue_post.py", tmp_path).returncode == 1


def test_staircase_post_needs_its_crossings_record(tmp_path):
    vins = [-0.475 + k * 0.95 / 15 for k in range(16)]
    (tmp_path / "run.log").write_text("".join(f"c_{k} = {math.floor(v * 256 + 128)}\nvin_{k} = {v}\n"
                                              for k, v in enumerate(vins)))
    result = post("staircase_post.py", tmp_path)
    assert result.returncode == 1
    assert "crossings.txt" in result.stderr


def test_staircase_post_known_answer_with_its_crossings_record(tmp_path):
    vins = [-0.475 + k * 0.95 / 15 for k in range(16)]
    codes = [math.floor(v * 256 + 128) + 3 for v in vins]            # ideal quantizer, +3 LSB offset
    (tmp_path / "run.log").write_text("".join(f"c_{k} = {c}\nvin_{k} = {v}\n" for k, (c, v) in enumerate(zip(codes, vins))))
    step, period = 0.05e-9, 25e-9
    times = [i * step for i in range(int(560e-9 / step))]

    def phase(t, start):                      # high for 13 ns from start + k * period
        return 1.2 if (t - start) % period < 13e-9 else 0.0

    names = ["v(xadc.xd1)", "v(xadc.xd2)", "v(xadc.xd3)", "v(xadc.xs1.xcore.p2)", "v(xadc.xs2.xcore.p2)",
             "v(xadc.xs3.xcore.p2)", "v(clk)"]
    rows = []
    for t in times:
        clk = 1.2 if t % period < 12.5e-9 else 0.0
        # phase 2 runs 13 ns, from 0.1 ns after its clock edge to 0.6 ns past the next one
        p2 = [phase(t, 12.6e-9), phase(t, 0.1e-9), phase(t, 12.6e-9)]      # stages 1 and 3 on one phase, 2 on the other
        # crossings 6 ns into phase 2 (stage 3: 7 ns), so 6.4 ns (5.4 ns) before the clock edge that ends the phase
        latch = [1.2 if p and (t - s) % period >= d else 0.0
                 for p, s, d in zip(p2, (12.6e-9, 0.1e-9, 12.6e-9), (6e-9, 6e-9, 7e-9))]
        rows.append(" ".join(f"{x:.6g}" for x in [t] + latch + p2 + [clk]))
    (tmp_path / "crossings.txt").write_text("time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    result = post("staircase_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["offset_lsb"] == pytest.approx(3, abs=0.3)
    assert got["max_err_lsb"] <= 0.5 + 1e-6
    assert got["crossing_margin_ns"] == pytest.approx(5.4, abs=0.1)


def steps_record(folder, stale_at=None, drop=None):
    """A steps bench's run folder: ideal codes +2 LSB for its 26 levels, phases as in the staircase test, every
    stage's preset ending 2 ns into phase 2 and its detector rising 6 ns in; stage 2's detector also high across
    the preset's end of the phase that starts at stale_at (s)."""
    vins = [0.49 - k * 0.0625 for k in range(16)] + [0.49, -0.49, 0.45, -0.40, 0.49, -0.30, 0.40, -0.49, 0.30, -0.45]
    codes = [min(255, math.floor(v * 256 + 128) + 2) for v in vins]
    (folder / "run.log").write_text("".join(f"c_{k} = {c}\nvin_{k} = {v}\n" for k, (c, v) in enumerate(zip(codes, vins))))
    step, period = 0.05e-9, 25e-9
    starts = (12.6e-9, 0.1e-9, 12.6e-9)
    names = ["v(xadc.xd1)", "v(xadc.xd2)", "v(xadc.xd3)", "v(xadc.xs1.xcore.p2)", "v(xadc.xs2.xcore.p2)",
             "v(xadc.xs3.xcore.p2)", "v(clk)"] + [f"v(xadc.xs{s}.xcore.{n})" for n in ("pre", "zc") for s in (1, 2, 3)]
    names += ["v(xadc.o1p)", "v(xadc.o1n)"]
    rows = []
    for t in (i * step for i in range(int(810e-9 / step))):
        clk = 1.2 if t % period < 12.5e-9 else 0.0
        into = [(t - s) % period for s in starts]
        p2 = [1.2 if x < 13e-9 else 0.0 for x in into]
        pre = [0.0 if 2e-9 <= x < 13e-9 else 1.2 for x in into]
        zc = [1.2 if 6e-9 <= x < 13e-9 else 0.0 for x in into]
        if stale_at is not None and stale_at + 1.5e-9 <= t < stale_at + 2.5e-9:
            zc[1] = 1.2
        latch = [1.2 if 6.4e-9 <= x < 13e-9 else 0.0 for x in into]
        outp = 0.0 if not 2e-9 <= into[0] < 13e-9 else min(1.0, 0.1e9 * (into[0] - 2e-9))
        rows.append(" ".join(f"{x:.6g}" for x in [t] + latch + p2 + [clk] + pre + zc + [outp, 1.2 - outp]))
    if drop:
        index = names.index(drop)
        names.pop(index)
        rows = [" ".join(r.split()[:index + 1] + r.split()[index + 2:]) for r in rows]
    (folder / "crossings.txt").write_text("time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_steps_post_known_answer(tmp_path):
    steps_record(tmp_path)
    result = post("steps_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["high_offset_lsb"] == pytest.approx(2, abs=0.5) and got["swing_offset_lsb"] == pytest.approx(2, abs=0.5)
    assert got["high_err_lsb"] <= 1.0 and got["swing_err_lsb"] <= 1.0
    assert got["stale_zc"] == 0
    assert got["least_margin_ns"] == pytest.approx(6.0, abs=0.1)     # stage 2: latch 6.5 ns, its edge 12.5 ns
    assert "preset 2.000 ns" in result.stdout and "ramp to zc 4.000 ns" in result.stdout


def test_steps_post_counts_a_stale_crossing_and_fails_on_a_lost_column(tmp_path):
    steps_record(tmp_path, stale_at=300.1e-9)
    result = post("steps_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["stale_zc"] == 1
    assert "stage 2 at 302.1" in result.stdout
    steps_record(tmp_path, drop="v(xadc.xs3.xcore.zc)")
    result = post("steps_post.py", tmp_path)
    assert result.returncode == 1 and "xs3.xcore.zc" in result.stderr


def test_rates_post_known_answer_and_missing_run(tmp_path):
    runs, doc = tmp_path / "runs", tmp_path / "doc"
    doc.mkdir()
    for name, power, period in (("tt_5", 0.3e-3, 200e-9), ("tt_10", 0.45e-3, 100e-9), ("tt_20", 0.75e-3, 50e-9),
                                ("tt_40", 1.35e-3, 25e-9), ("tt_stop", 0.15e-3, 25e-9), ("ff_hot_5", 0.4e-3, 200e-9),
                                ("ff_hot_40", 1.5e-3, 25e-9)):
        (runs / name).mkdir(parents=True)
        (runs / name / "run.log").write_text(f"c_0 = 51\nc_1 = 102\nc_2 = 153\nc_3 = 204\np_w = {power}\n"
                                             f"period_s = {period}\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "rates_post.py"), str(runs), str(doc)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["stopped_share_pct"] == pytest.approx(100 * 0.15 / 1.35, abs=0.01)
    text = (doc / "rates.rst").read_text()
    assert "60.0" in text          # 0.3 mW at 5 MS/s: 60 pJ per conversion
    assert "33.8" in text          # 1.35 mW at 40 MS/s: 33.75 pJ
    assert (doc / "rates.png").stat().st_size > 5000
    (runs / "tt_20" / "run.log").unlink()
    assert subprocess.run([sys.executable, str(ROOT / "benches" / "rates_post.py"), str(runs), str(doc)],
                          capture_output=True, text=True).returncode != 0
