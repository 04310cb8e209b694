# ============================================================================
# functions.py    Logic function of every cell, own or kit
# ============================================================================

from functools import lru_cache
from pathlib import Path

from vela_carry import kit, liberty

KIT_PREFIX    = "sg13g2_"
KIT_CORNER    = "typ_1p20V_25C"

# Cell functions of the plan's cell table, in Liberty syntax
OWN = {
    "vc_maj3_x1":      {"X": "(A&B)|(A&C)|(B&C)"},
    "vc_fa_mirror_x1": {"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"},
    "vc_fa_mirror_ts": {"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"},
    "vc_ha_x1":        {"S": "A^B", "CO": "A&B"},
}


class FunctionError(Exception):
    pass


def is_kit_cell(name):
    return name.startswith(KIT_PREFIX)


@lru_cache(maxsize=4)
def kit_library(path):
    try:
        return liberty.read(path)
    except liberty.LibertyError as error:
        raise FunctionError(str(error)) from None


def kit_functions(name, path):
    """Output functions of one kit cell, as the kit's Liberty writes them"""
    library = kit_library(str(path))
    try:
        cell = library.child("cell", name)
    except liberty.LibertyError:
        raise FunctionError(f"{path}: no cell {name}") from None
    found = {}
    for pin in cell.children("pin"):
        if pin.text("direction", "") == "output":
            if "function" not in pin.attributes:
                raise FunctionError(f"{path}: output {pin.name} of {name} has no function")
            found[pin.name] = pin.text("function")
    if not found:
        raise FunctionError(f"{path}: {name} has no output pin")
    return found


def of(name, kit_paths=None):
    """Output name to function text of a cell of this library or of sg13g2_stdcell"""
    if name in OWN:
        return dict(OWN[name])
    if is_kit_cell(name):
        kit_paths = kit_paths or kit.paths()
        return kit_functions(name, Path(kit_paths.liberty(KIT_CORNER)))
    raise FunctionError(f"{name} has no function: it is neither in the function table "
                        f"nor a {KIT_PREFIX} kit cell")
