"""Benches, measurements and model of the flock-vector receiver element."""
