"""Known answers of the area estimate for undrawn cells."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("estimate_area", ROOT / "doc" / "estimate_area.py")
estimate_area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(estimate_area)


def test_device_footprints():
    fet = "XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=3 m=3"
    assert estimate_area.device_area(fet) == ("transistor", pytest.approx(3 * 2 * 1.5))
    mim = "XC1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=20"
    assert estimate_area.device_area(mim) == ("passive", pytest.approx(11 * 21))
    fixed = "XR1 A B VSS sky130_fd_pr__res_high_po_2p85 l=15"
    assert estimate_area.device_area(fixed) == ("passive", pytest.approx(2.85 * 17))
    assert estimate_area.device_area("CWG G 0 50f") is None


@pytest.mark.parametrize("line", [
    "XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=wide",
    "XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15",
    "XD1 A B sky130_fd_pr__diode_pw2nd_05v5 area=1",
])
def test_garbled_or_unknown_device_fails(line):
    with pytest.raises(estimate_area.NetlistError):
        estimate_area.device_area(line)


def test_scale_factors_in_either_order():
    # transistor factor 4, passive factor 1.5
    first = (100.0, 10.0, 415.0)
    second = (5.0, 200.0, 320.0)
    assert estimate_area.scale_factors(first, second) == pytest.approx((4.0, 1.5))
    assert estimate_area.scale_factors(second, first) == pytest.approx((4.0, 1.5))


def test_cells_in_the_same_proportion_fail():
    with pytest.raises(estimate_area.NetlistError):
        estimate_area.scale_factors((100.0, 10.0, 400.0), (200.0, 20.0, 800.0))
