# ==============================================================================
#  __init__.py -- bench descriptions and their ngspice decks
# ==============================================================================

from .pump import BENCHES, BenchError, deck, write, write_all
