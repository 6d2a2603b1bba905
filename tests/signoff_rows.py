"""The project's sign-off configuration and design file, read for the tests."""
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tsense.toml"
DESIGN = ROOT / "design" / "tsense.toml"


def toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def row(name):
    found = [entry for entry in toml(CONFIG)["spec"] if entry["name"] == name]
    assert len(found) == 1, f"signoff/tsense.toml has {len(found)} rows named {name}"
    return found[0]
