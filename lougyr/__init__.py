"""Sizing and netlists of gyrator-C active-inductor bandpass filters."""

__version__ = "0.1.0"
