import subprocess
import sys
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import instances  # noqa: E402


def test_counts_devices_through_levels(tmp_path):
    (tmp_path / "a.spice").write_text(
        ".subckt unit a b\nx1 a b b b sg13_lv_nmos w=1u l=0.13u\nx2 a b cap_cmim w=1u l=1u\n.ends\n"
        ".subckt pair a b\nxu1 a b unit\nxu2 b a unit k=2\nxp a b b b sg13_lv_pmos w=1u l=0.13u $ x9 c d e f\n.ends\n")
    found = instances.subcircuits([tmp_path / "a.spice"])
    assert instances.count("pair", found, {}) == 3


def test_unknown_cell_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches/instances.py"), "nocell"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown subcircuit" in result.stderr


def test_unknown_child_fails(tmp_path):
    (tmp_path / "a.spice").write_text(".subckt top a\nx1 a missing\n.ends\n")
    with pytest.raises(KeyError):
        instances.count("top", instances.subcircuits([tmp_path / "a.spice"]), {})
