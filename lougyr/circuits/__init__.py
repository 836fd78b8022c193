"""Hdl21 generators of the filter's cells."""

from .gyrator import cgm_bias, gyrator, gyrator_bpf
from .vdba import vdba
