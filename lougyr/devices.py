"""The kit devices that the generators place."""

import math

from .hdl import h, pdk as kit_package
from .kits import kit as find_kit


FINGER_SG13G2 = 5.0  # um, widest finger


@h.paramclass
class PassiveParams:
    w = h.Param(dtype=float, desc="width in um")
    l = h.Param(dtype=float, desc="length in um")


@h.paramclass
class PassiveMetres:
    w = h.Param(dtype=h.Scalar, desc="width")
    l = h.Param(dtype=h.Scalar, desc="length")


_PASSIVES = {}


class Devices:
    """Makes instances of one kit's MOS devices from sizes in um."""

    def __init__(self, name):
        self.kit = find_kit(name)
        if self.kit.name == "sky130":
            pdk = kit_package("sky130")
            self._params = self._sky130
            types = {key[0]: module for key, module in pdk.xtors.items()}
            self._modules = {"n": types["NMOS_1p8V_STD"], "p": types["PMOS_1p8V_STD"]}
        else:
            pdk = kit_package("sg13g2")
            self._params = self._sg13g2
            types = {key[0]: module for key, module in pdk.xtors.items()}
            self._modules = {"n": types["LV_NMOS"], "p": types["LV_PMOS"]}
        self._pdk = pdk

    def _sky130(self, size):
        # the kit's default area expressions name w and nf, which ngspice can't see from here
        w, l, side = size.w, size.l, 0.29
        return self._pdk.Sky130MosParams(w=w, l=l, nf=1, ad=round(w * side, 6), As=round(w * side, 6),
                                         pd=round(2 * (w + side), 6), ps=round(2 * (w + side), 6),
                                         nrd=round(side / w, 6), nrs=round(side / w, 6))

    def _sg13g2(self, size):
        # the kit's models lose current on single fingers wider than about 5 um
        fingers = size.fingers or max(1, math.ceil(size.w / FINGER_SG13G2 - 1e-9))
        return self._pdk.IhpMosParams(w=size.w * h.prefix.µ, l=size.l * h.prefix.µ, ng=fingers)

    def capacitor(self, side):
        """A square MIM capacitor of the given side in um, ports p (top plate) and n."""
        module = self._passive("cap", ("p", "n"))
        return module(self._passive_params(side, side))

    def resistor(self, width, length):
        """A poly resistor in um, ports p, n and b (substrate)."""
        module = self._passive("res", ("p", "n", "b"))
        return module(self._passive_params(width, length))

    def _passive(self, kind, ports):
        name = self.kit.cap if kind == "cap" else self.kit.res
        if name not in _PASSIVES:
            _PASSIVES[name] = h.ExternalModule(name=name, port_list=[h.Port(name=port) for port in ports],
                                               paramtype=PassiveParams if self.kit.name == "sky130" else PassiveMetres)
        return _PASSIVES[name]

    def _passive_params(self, width, length):
        if self.kit.name == "sky130":
            return PassiveParams(w=round(width, 4), l=round(length, 4))
        return PassiveMetres(w=round(width, 4) * h.prefix.µ, l=round(length, 4) * h.prefix.µ)

    def nmos(self, size):
        return self._modules["n"](self._params(size))

    def pmos(self, size):
        return self._modules["p"](self._params(size))
