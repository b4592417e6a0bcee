"""PIGRAM benches, measurements and loop model."""
