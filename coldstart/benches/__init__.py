# ==============================================================================
#  __init__.py -- bench descriptions and their ngspice decks
# ==============================================================================

from .pump import BENCHES, BenchError, deck, decks, write, write_all, write_decks
