"""Hdl21 generators of the filter's cells."""

from .devices import Devices
from .vdba import vdba
