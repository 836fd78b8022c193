"""SPICE netlists of the generators, one file a cell and kit."""

import io
import re
from pathlib import Path

from .hdl import h


def spice(module):
    """The module and everything under it as SPICE text, kit devices left as subcircuit calls."""
    stream = io.StringIO()
    h.netlist(module, stream, fmt="spice")
    text = stream.getvalue().replace("\n+ ", " ").replace("\n\n", "\n")
    lines = [line.rstrip() for line in text.split("\n") if not line.startswith("* ") and line.strip() not in ("*", "* No parameters")]
    text = "\n".join(lines)
    if re.search(r"(?im)^x\S+ .* m\s*=\s*'?[2-9]", text):
        raise ValueError("a subcircuit instance carries a multiplier")
    return text.strip() + "\n"


def write(module, path, header):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = f"* {header}\n" + spice(module)
    partial = path.with_suffix(path.suffix + ".part")
    partial.write_text(text)
    partial.replace(path)
    return path


class NetlistDifference(Exception):
    pass


ELEMENT = re.compile(r"^(?P<name>x\S+)\s+(?P<body>[^=]*?)\s*(?P<params>(?:\s*\w+='[^']*')*)\s*$")
PARAM = re.compile(r"(\w+)='([^']*)'")


def elements(text, label="netlist"):
    """{subcircuit: (ports, {element: (nets, model, {parameter: value})})} of a netlist that lougyr wrote."""
    found, current = {}, None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        where = f"{label} line {number}"
        if words[0].upper() == ".SUBCKT":
            if current is not None or len(words) < 2:
                raise NetlistDifference(f"{where}: a .SUBCKT inside {current} or without a name")
            if words[1] in found:
                raise NetlistDifference(f"{where}: {words[1]} is defined twice")
            current = words[1]
            found[current] = (tuple(words[2:]), {})
        elif words[0].upper() == ".ENDS":
            if current is None:
                raise NetlistDifference(f"{where}: .ENDS outside a subcircuit")
            current = None
        else:
            match = ELEMENT.match(line)
            if current is None or match is None:
                raise NetlistDifference(f"{where}: can't read {line.strip()!r}")
            nodes = match["body"].split()
            params = dict(PARAM.findall(match["params"]))
            if len(nodes) < 2 or len(params) != match["params"].count("="):
                raise NetlistDifference(f"{where}: can't read {line.strip()!r}")
            name = match["name"]
            if name in found[current][1]:
                raise NetlistDifference(f"{where}: {current}.{name} is placed twice")
            found[current][1][name] = (tuple(nodes[:-1]), nodes[-1], params)
    if current is not None:
        raise NetlistDifference(f"{label}: {current} has no .ENDS")
    if not found:
        raise NetlistDifference(f"{label}: no subcircuit")
    return found


def compare(reference, text, label="netlist"):
    """Raises NetlistDifference at the first element where text differs from reference."""
    want, got = elements(reference, f"{label} (reference)"), elements(text, label)
    for cell in list(want) + [cell for cell in got if cell not in want]:
        if cell not in got:
            raise NetlistDifference(f"{label}: subcircuit {cell} is missing")
        if cell not in want:
            raise NetlistDifference(f"{label}: subcircuit {cell} is not in the reference")
        (want_ports, want_elements), (got_ports, got_elements) = want[cell], got[cell]
        if want_ports != got_ports:
            raise NetlistDifference(f"{label}: {cell} has ports {' '.join(got_ports)}, the reference {' '.join(want_ports)}")
        for name in list(want_elements) + [name for name in got_elements if name not in want_elements]:
            if name not in got_elements:
                raise NetlistDifference(f"{label}: {cell}.{name} is missing")
            if name not in want_elements:
                raise NetlistDifference(f"{label}: {cell}.{name} is not in the reference")
            (want_nets, want_model, want_params), (got_nets, got_model, got_params) = want_elements[name], got_elements[name]
            if got_nets != want_nets:
                raise NetlistDifference(f"{label}: {cell}.{name} connects {' '.join(got_nets)}, the reference {' '.join(want_nets)}")
            if got_model != want_model:
                raise NetlistDifference(f"{label}: {cell}.{name} is a {got_model}, the reference a {want_model}")
            for key in list(want_params) + [key for key in got_params if key not in want_params]:
                if got_params.get(key) != want_params.get(key):
                    raise NetlistDifference(f"{label}: {cell}.{name} has {key} = {got_params.get(key)}, "
                                            f"the reference {want_params.get(key)}")


HEADER = re.compile(r"^\* .* written by lougyr through (?P<path>\S+) (?P<version>\S+) .*, size report (?P<digest>[0-9a-f]{16})$")


def reference(path, digest):
    """The text of a committed Hdl21-path netlist, if it came from the size report of this digest."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistDifference(f"{path}: the reference can't be read ({error.strerror or error}); "
                                "run make references where Hdl21 installs") from error
    match = HEADER.match(text.split("\n", 1)[0])
    if match is None:
        raise NetlistDifference(f"{path}: the first line names no path and no size report")
    if match["path"] != "Hdl21":
        raise NetlistDifference(f"{path}: written through {match['path']}, and a reference must come from Hdl21")
    if match["digest"] != digest:
        raise NetlistDifference(f"{path}: stale, written from size report {match['digest']} and the sizes now give "
                                f"{digest}; run make references where Hdl21 installs")
    return text
