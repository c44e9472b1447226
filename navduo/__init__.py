"""Navduo simultaneous bidirectional die-to-die slice: benches, measurements and model."""

import os

# one thread per process, because signoff runs the corners side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
