"""The clamp netlist is the generator's output."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_clamp_is_generated():
    generated = subprocess.run([sys.executable, str(ROOT / "netlist/gen_clamp.py")], capture_output=True, text=True, check=True).stdout
    assert generated == (ROOT / "netlist/annexrail_clamp.spice").read_text()
