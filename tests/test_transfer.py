# ============================================================================
# test_transfer.py  tests of the core saturation print
# ============================================================================
import pytest

from vigquotient import spice, transfer
from vigquotient.measure import MeasureError

SCHEMATIC = """.subckt vq_core A B VDD VSS
xsource_pos  sum_p  pbias VDD VDD  sg13_hv_pmos w=4u l=10u
xsink_pos    cas_pos IBN  VSS VSS  sg13_hv_nmos w=2u l=20u
xdrop_pos_1  sum_p  drop_pos_1 VSS rppd w=0.5u l=43u
.ends vq_core
"""


def test_device_kinds_follow_the_schematic():
    kinds = transfer.device_kinds(SCHEMATIC, ["xsink_pos", "xsource_pos"])
    assert kinds == {"xsink_pos": "nmos", "xsource_pos": "pmos"}


def test_device_kinds_refuse_a_missing_or_garbled_device():
    with pytest.raises(MeasureError, match="xsink_neg"):
        transfer.device_kinds(SCHEMATIC, ["xsink_pos", "xsink_neg"])
    with pytest.raises(MeasureError, match="rppd"):
        transfer.device_kinds(SCHEMATIC, ["xdrop_pos_1"])
    with pytest.raises(MeasureError, match="twice"):
        transfer.device_kinds(SCHEMATIC + SCHEMATIC, ["xsink_pos"])


def test_every_printed_device_is_in_the_core_schematic():
    schematic = (spice.ROOT / "circuits/vq_core.sp").read_text()
    kinds = transfer.device_kinds(schematic, transfer.SATURATION_DEVICES)
    assert len(transfer.SATURATION_DEVICES) == len(set(transfer.SATURATION_DEVICES)) == 21
    assert {kinds[name] for name in transfer.MIRROR_DEVICES if name.startswith(("xpos", "xneg"))} == {"pmos"}
    assert {kinds[name] for name in transfer.MIRROR_DEVICES if name.startswith("xturn")} == {"nmos"}
    assert kinds["xsource_turn"] == "pmos" and kinds["xsink_turn"] == "nmos"


def test_saturation_body_probes_each_device_as_its_kind():
    kinds = {"xsource_pos": "pmos", "xsink_pos": "nmos"}
    body = transfer.saturation_body(["xsource_pos", "xsink_pos"], [(0.3, 0.3)], 5, kinds)
    assert "@n.xdut.xcore.xsource_pos.nsg13_hv_pmos[vds]" in body
    assert "@n.xdut.xcore.xsink_pos.nsg13_hv_nmos[vdss]" in body
    assert "xsource_pos.nsg13_hv_nmos" not in body and "xsink_pos.nsg13_hv_pmos" not in body
    with pytest.raises(KeyError):
        transfer.saturation_body(["xsource_neg"], [(0.3, 0.3)], 5, kinds)


def test_worst_margin_is_the_least_device_in_either_order():
    devices = ["xsource_pos", "xsink_pos"]
    rows = [(0.3, -0.3, 0, 0.80, 0.35), (0.8, 0.3, 0, 0.60, 0.40),
            (0.3, -0.3, 1, 0.95, 0.60), (0.8, 0.3, 1, 1.40, 0.60)]
    for ordered in (rows, rows[::-1]):
        margins = transfer.worst_margins(ordered, devices)
        assert margins == {"xsource_pos": pytest.approx(0.20), "xsink_pos": pytest.approx(0.35)}
        assert min(margins, key=margins.get) == "xsource_pos"
