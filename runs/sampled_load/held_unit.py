# ---------------------------------------------------------------------------
# held_unit.py   current of one unit in its own rotation
# ---------------------------------------------------------------------------

from wimtherm.benches import common


def own_rotation_current(setup, rotation):
    """Drain current of unit `rotation` while it feeds VBE1, read on the schematic's device."""
    probe = {"unit": common.device_current(f"xmirror.xunit{rotation}", "sg13_lv_pmos")}
    values = common.operating_point(setup, probe, selected=rotation, name=f"unit{rotation}")
    if "unit" not in values:
        raise common.BenchError(f"the operating point of rotation {rotation} gives no unit current")
    return abs(values["unit"])
