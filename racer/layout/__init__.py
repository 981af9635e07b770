"""klayout.db layout of racer_core from our own primitives."""
