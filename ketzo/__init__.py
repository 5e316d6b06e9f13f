"""KETZO benches, measurements and loop model."""
