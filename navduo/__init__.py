"""Navduo simultaneous bidirectional die-to-die slice: benches, measurements and model."""
