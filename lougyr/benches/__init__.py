"""Benches that signoff runs as commands."""
