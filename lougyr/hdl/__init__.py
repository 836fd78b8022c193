"""The generators' netlister: Hdl21 where it is installed, else the stand-in through Jinja2.

LOUGYR_NETLISTER=hdl21 or jinja2 forces a path.
"""

import importlib
import os
from importlib import metadata

VARIABLE = "LOUGYR_NETLISTER"
PATHS = ("hdl21", "jinja2")
KIT_PACKAGES = {"sky130": "sky130_hdl21", "sg13g2": "ihp_hdl21"}


class NetlisterError(Exception):
    pass


def choose(environ=os.environ):
    """hdl21 or jinja2."""
    wanted = environ.get(VARIABLE, "")
    if wanted not in ("", *PATHS):
        raise NetlisterError(f"{VARIABLE}={wanted} is neither hdl21 nor jinja2")
    if wanted == "jinja2":
        return "jinja2"
    try:
        importlib.import_module("hdl21")
    except ModuleNotFoundError as error:
        if error.name != "hdl21":
            raise
        if wanted == "hdl21":
            raise NetlisterError(f"{VARIABLE}=hdl21, and Hdl21 is not installed (Hdl21 7 needs Python 3.10 to 3.12)") from error
        return "jinja2"
    return "hdl21"


try:
    PATH = choose()
except NetlisterError as error:
    raise SystemExit(f"lougyr: {error}") from None

if PATH == "hdl21":
    import hdl21 as h
else:
    from . import standin as h


def pdk(kit):
    """The kit's device package, or its stand-in."""
    if PATH == "hdl21":
        return importlib.import_module(KIT_PACKAGES[kit])
    from . import pdks
    return getattr(pdks, kit)


def name():
    """The path that ran, with its package's version, as the reports print it."""
    if PATH == "hdl21":
        return f"Hdl21 {metadata.version('hdl21')}"
    return f"Jinja2 {metadata.version('jinja2')}"
