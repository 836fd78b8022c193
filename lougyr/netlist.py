"""SPICE netlists of the generators, one file a cell and kit."""

import io
import re
from pathlib import Path

import hdl21 as h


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
