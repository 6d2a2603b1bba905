"""Process kits the tool can size and draw for."""

import importlib

KITS = ("sky130",)


class UnknownKit(ValueError):
    pass


def load(name):
    if name not in KITS:
        raise UnknownKit(f"unknown kit '{name}': this tool knows {', '.join(KITS)}")
    return importlib.import_module(f"reify_trim.kit.{name}")
