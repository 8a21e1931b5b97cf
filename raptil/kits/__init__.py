# ------------------------------------------------------------------------------
# __init__.py   Kit tables by name
# ------------------------------------------------------------------------------

import importlib

KNOWN = ("sky130",)


class KitError(ValueError):
    pass


def get_kit(name):
    if name not in KNOWN:
        raise KitError(f"unknown kit '{name}', known kits: {', '.join(KNOWN)}")
    return importlib.import_module(f"raptil.kits.{name}")
