"""Process kits: device names, supply, model loading and corners."""

import dataclasses
import os
from pathlib import Path

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    """Drawn size of one MOS device in um."""
    w: float
    l: float
    fingers: int = 0  # 0: as the generator splits it


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    folder: str
    vdd: float
    vcm: float
    nmos: str
    pmos: str
    cap: str
    res: str
    cap_width: float  # um, least MIM width of the kit's rules
    cap_area: float  # F/um2, typical
    cap_perimeter: float  # F/um, typical

    @property
    def cap_least(self):
        """The smallest MIM capacitor that the kit's rules allow, a square of the least width, in F."""
        return self.cap_area * self.cap_width ** 2 + self.cap_perimeter * 4 * self.cap_width

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.folder

    def check_installed(self):
        if not self.root.is_dir():
            raise KitError(f"kit {self.name} is not installed: {self.root} is missing")
        return self.root

    def corners(self):
        return [(process, temp) for process in PROCESSES for temp in TEMPERATURES]

    def corner_name(self, process, temp):
        return f"{process}_{'m' if temp < 0 else ''}{abs(temp)}"

    def models(self, process="tt", mismatch=False):
        """The lines that load the kit's models at a process corner."""
        if process not in PROCESSES:
            raise KitError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
        root = self.check_installed()
        if self.name == "sky130":
            section = process + ("_mm" if mismatch else "")
            return [f".lib {root}/libs.tech/combined/sky130.lib.spice {section}"]
        folder = root / "libs.tech/ngspice/models"
        end = "_mismatch" if mismatch else ""
        return [f".lib {folder}/cornerMOSlv.lib mos_{process}{end}",
                f".lib {folder}/cornerRES.lib res_typ{end}",
                f".lib {folder}/cornerCAP.lib cap_typ{end}"]

    def spiceinit(self):
        """The .spiceinit text placed beside each deck."""
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        if self.name == "sky130":
            return "\n".join(lines + ["set ngbehavior=hsa"]) + "\n"
        text = (self.check_installed() / "libs.tech/ngspice/.spiceinit").read_text()
        return "\n".join(lines) + "\n" + text

    def environment(self):
        return {"PDK_ROOT": str(self.root.parent), "PDK": self.folder}


KITS = {
    "sky130": Kit("sky130", "sky130A", 1.8, 0.40, "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                  "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_xhigh_po",
                  1.0, 2.0e-15, 0.19e-15),
    "sg13g2": Kit("sg13g2", "ihp-sg13g2", 1.2, 0.35, "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", 1.14, 1.5e-15, 0.04e-15),
}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: the kits are {', '.join(KITS)}")
    return KITS[name]
