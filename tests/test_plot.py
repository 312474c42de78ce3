"""The staircase plot on a committed record: a missing plotting package or a broken plot fails here."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_plot_staircase_writes_a_png(tmp_path):
    out = tmp_path / "staircase.png"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_staircase.py"),
                             str(ROOT / "tests" / "cases" / "staircase_record"), str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size > 10000


def test_plot_staircase_without_a_record_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_staircase.py"), str(tmp_path),
                             str(tmp_path / "x.png")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.png").exists()
