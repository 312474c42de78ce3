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
    lines = [f"r_{k} = {r}\nn_{k} = {n}\nvin_{k} = {v}\nref_{k} = 0.5\n" for k, (r, n, v) in enumerate(zip(residues, counts, vins))]
    (tmp_path / "run.log").write_text("".join(lines))
    result = post("residue_post.py", tmp_path)
    assert result.returncode == 0
    got = figures(result.stdout)
    assert got["residue_err_pct"] == pytest.approx(0.8, abs=0.01)     # 10 mV less its 2 mV share of the offset
    assert got["residue_offset_mv"] == pytest.approx(-48, abs=0.01)


def test_sine64_post_known_answer_and_short_record(tmp_path):
    codes = [math.floor(128 + 120 * math.sin(2 * math.pi * 29 * i / 64 + 0.3)) for i in range(64)]
    (tmp_path / "run.log").write_text("".join(f"c_{k} = {c}\n" for k, c in enumerate(codes)))
    result = post("sine64_post.py", tmp_path)
    assert result.returncode == 0
    assert 44 < figures(result.stdout)["sndr_tr_db"] < 54
    (tmp_path / "run.log").write_text("".join(f"c_{k} = {c}\n" for k, c in enumerate(codes[:60])))
    assert post("sine64_post.py", tmp_path).returncode == 1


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

    def phase(t, start):                      # high for 12.4 ns from start + k * period
        return 1.2 if (t - start) % period < 12.4e-9 else 0.0

    names = ["v(xadc.xs1.xcore.xpg.q)", "v(xadc.xs2.xcore.xpg.q)", "v(xadc.xs3.xcore.xpg.q)", "v(xadc.xs1.p2)",
             "v(xadc.xs2.p2)", "v(xadc.xs3.p2)", "v(xadc.xs2.p1e)", "v(xadc.xs3.p1e)", "v(xadc.fp1e)"]
    rows = []
    for t in times:
        p2 = [phase(t, 12.6e-9), phase(t, 0.1e-9), phase(t, 12.6e-9)]      # stages 1 and 3 on one phase, 2 on the other
        latch = [1.2 if p and (t - s) % period >= 6e-9 else 0.0 for p, s in zip(p2, (12.6e-9, 0.1e-9, 12.6e-9))]
        # next stage samples (its p1e falls) 0.3 ns before this stage's phase 2 ends: 12.4 - 6 - 0.3 = 6.1 ns margin,
        # except stage 3, whose next stage samples 1 ns earlier: 5.1 ns
        p1e = [0.0 if (t - start - lead) % period < 12.5e-9 else 1.2
               for start, lead in ((12.6e-9, 12.1e-9), (0.1e-9, 12.1e-9), (12.6e-9, 11.1e-9))]
        rows.append(" ".join(f"{x:.6g}" for x in [t] + latch + p2 + p1e))
    (tmp_path / "crossings.txt").write_text("time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    result = post("staircase_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["offset_lsb"] == pytest.approx(3, abs=0.3)
    assert got["max_err_lsb"] <= 0.5 + 1e-6
    assert got["crossing_margin_ns"] == pytest.approx(5.1, abs=0.1)
