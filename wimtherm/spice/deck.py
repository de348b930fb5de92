# ---------------------------------------------------------------------------
# deck.py   model headers and deck assembly
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from wimtherm import kit


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"


# the locked corners of the specification
CORNERS = {
    "tt":         Corner("tt", "tt", 1.20, 35),
    "ss":         Corner("ss", "ss", 1.08, 20, "wcs", "wcs", "wcs"),
    "ff":         Corner("ff", "ff", 1.32, 50, "bcs", "bcs", "bcs"),
    "ff_hbt_wcs": Corner("ff_hbt_wcs", "ff", 1.32, 50, "bcs", "bcs", "wcs"),
    "ss_hbt_bcs": Corner("ss_hbt_bcs", "ss", 1.08, 20, "wcs", "wcs", "bcs"),
}


def models_folder():
    return kit.kit_root() / "libs.tech" / "ngspice" / "models"


def model_header(corner, temp=None, vdd=None, seed=None):
    """Model libraries, temperature and supply of one corner; a seed selects the mismatch libraries."""
    if isinstance(corner, str):
        corner = CORNERS[corner]
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    suffix = "_mismatch" if seed is not None else ""
    folder = models_folder()
    lines = [
        f"* {corner.name} temp={temp}" + (f" sample {seed}" if seed is not None else ""),
        f".lib {folder}/cornerMOSlv.lib mos_{corner.process}{suffix}",
        f".lib {folder}/cornerRES.lib res_{corner.res}{suffix}",
        f".lib {folder}/cornerCAP.lib cap_{corner.cap}{suffix}",
        f".lib {folder}/cornerHBT.lib hbt_{corner.hbt}{suffix}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {temp}", f".param vdd={vdd}", ""]
    return "\n".join(lines)
