"""Stand-ins for the MOS devices of sky130-hdl21 and ihp-hdl21, with their parameters in the same order."""

from . import standin as h

MOS_PORTS = ("d", "g", "s", "b")


@h.paramclass
class Sky130MosParams:
    w = h.Param(dtype=h.Scalar, default=0.65)
    l = h.Param(dtype=h.Scalar, default=0.15)
    nf = h.Param(dtype=h.Scalar, default=1)
    ad = h.Param(dtype=h.Scalar, default=h.Literal("int((nf+1)/2) * w/nf * 0.29"))
    As = h.Param(dtype=h.Scalar, default=h.Literal("int((nf+2)/2) * w/nf * 0.29"))
    pd = h.Param(dtype=h.Scalar, default=h.Literal("2*int((nf+1)/2) * (w/nf + 0.29)"))
    ps = h.Param(dtype=h.Scalar, default=h.Literal("2*int((nf+2)/2) * (w/nf + 0.29)"))
    nrd = h.Param(dtype=h.Scalar, default=h.Literal("0.29 / w"))
    nrs = h.Param(dtype=h.Scalar, default=h.Literal("0.29 / w"))
    sa = h.Param(dtype=h.Scalar, default=0)
    sb = h.Param(dtype=h.Scalar, default=0)
    sd = h.Param(dtype=h.Scalar, default=0)
    mult = h.Param(dtype=h.Scalar, default=1)
    m = h.Param(dtype=h.Scalar, default=1)


@h.paramclass
class IhpMosParams:
    w = h.Param(dtype=h.Scalar, default=0.35)
    l = h.Param(dtype=h.Scalar, default=0.13)
    ng = h.Param(dtype=h.Scalar, default=1)
    m = h.Param(dtype=h.Scalar, default=1)


def _mos(name, params):
    return h.ExternalModule(name=name, port_list=[h.Port(name=port) for port in MOS_PORTS], paramtype=params)


class _Kit:
    def __init__(self, xtors, **params):
        self.xtors = xtors
        for name, value in params.items():
            setattr(self, name, value)


# xtors keyed as the kit packages key them, the device's name first
sky130 = _Kit({("NMOS_1p8V_STD", "NMOS"): _mos("sky130_fd_pr__nfet_01v8", Sky130MosParams),
               ("PMOS_1p8V_STD", "PMOS"): _mos("sky130_fd_pr__pfet_01v8", Sky130MosParams)},
              Sky130MosParams=Sky130MosParams)
sg13g2 = _Kit({("LV_NMOS", "NMOS"): _mos("sg13_lv_nmos", IhpMosParams),
               ("LV_PMOS", "PMOS"): _mos("sg13_lv_pmos", IhpMosParams)},
              IhpMosParams=IhpMosParams)
