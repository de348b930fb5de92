# ---------------------------------------------------------------------------
# kit.py   ihp-sg13g2 paths, layers and PCell loading
# ---------------------------------------------------------------------------

import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

# klayout.db is imported in the functions that draw or read layout. Every bench run loads this
# module for the kit's paths alone, and the import costs about 0.2 s of CPU a run.

KIT_NAME = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class KitError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

def kit_root(kit=KIT_NAME):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds " + kit)
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({pdk_root})")
    return root


def klayout_tech(kit=KIT_NAME):
    return kit_root(kit) / "libs.tech" / "klayout"


def layer_properties_file(kit=KIT_NAME):
    path = klayout_tech(kit) / "tech" / f"{TECHNOLOGY}.lyp"
    if not path.is_file():
        raise KitError(f"layer map {path.name} missing from kit {kit}")
    return path


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

@lru_cache(maxsize=None)
def layer_map(kit=KIT_NAME):
    """Layer name ('Metal1.drawing') to (layer, datatype), read from the kit's .lyp."""
    layers = {}
    tree = ElementTree.parse(layer_properties_file(kit))
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    if not layers:
        raise KitError(f"no layers read from {layer_properties_file(kit)}")
    return layers


def layer(name, kit=KIT_NAME):
    if "." not in name:
        name += ".drawing"
    try:
        return layer_map(kit)[name]
    except KeyError:
        raise KitError(f"layer {name} is not in the layer map of {kit}") from None


def layer_info(name, kit=KIT_NAME):
    import klayout.db as db
    number, datatype = layer(name, kit)
    return db.LayerInfo(number, datatype)


# ---------------------------------------------------------------------------
# PCells
# ---------------------------------------------------------------------------

@lru_cache(maxsize=None)
def pcell_library(kit=KIT_NAME):
    import klayout.db as db
    existing = db.Library.library_by_name(PCELL_LIBRARY)
    if existing is not None:
        return existing
    python = klayout_tech(kit) / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            raise KitError(f"PCell sources missing from kit {kit}: {folder}")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The kit's library writes its preprocessed modules into the temp folder under fixed names and
    # deletes them again, so builds that run at once race on them. Each process gets its own folder.
    private = tempfile.mkdtemp(prefix="wimtherm-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise KitError(f"{PCELL_LIBRARY} was not registered by the kit's PCell library")
    return library


def new_layout():
    import klayout.db as db
    pcell_library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


class NoContact(KitError):
    """A PCell drew a source or drain without a contact (DR-29)."""


def region(cell, name):
    import klayout.db as db
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(layer_info(name))))


def check_contacts(cell, description):
    """Every source and drain of a drawn MOS PCell holds at least one contact.

    Source and drain are the pieces of Activ outside the gate poly. The kit's PCell draws
    them without contacts at some widths and gives no error (DR-29).
    """
    import klayout.db as db

    terminals = list((region(cell, "Activ") - region(cell, "GatPoly")).merged().each())
    if len(terminals) < 2:
        raise NoContact(f"{description}: the PCell drew {len(terminals)} source or drain areas")
    contacts = region(cell, "Cont")
    bare = [index for index, terminal in enumerate(terminals) if (contacts & db.Region(terminal)).is_empty()]
    if bare:
        raise NoContact(f"{description}: {len(bare)} of {len(terminals)} source and drain areas have no contact")


def pcell(layout, name, **parameters):
    """A PCell variant of the kit; parameters are given as the kit's strings ('0.9u')."""
    pcell_library()
    cell = layout.create_cell(name, PCELL_LIBRARY, {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise KitError(f"PCell {name} not found in {PCELL_LIBRARY}")
    return cell
