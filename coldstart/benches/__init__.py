# ==============================================================================
#  __init__.py -- bench descriptions and their ngspice decks
# ==============================================================================

from . import drivers, modes, pump
from .pump import BENCHES, BenchError, deck, write, write_decks
from .modes import MODES, enstep_deck, standby_deck

GENERATOR = pump.GENERATOR


def decks(frequencies, junctions, margins, lengths=None, generator=GENERATOR):
    """{name: deck text} of every pump bench; LENGTHS may give a bench's periods."""
    lengths = {} if lengths is None else lengths
    if not isinstance(lengths, dict):
        raise BenchError("bench lengths must be a table by bench name")
    for name in lengths:
        if name not in BENCHES and name not in MODES:
            raise BenchError(f"unknown bench {name!r}")
    settled = {name: value for name, value in lengths.items() if name in BENCHES}
    texts = pump.decks(frequencies, junctions, margins, settled, generator)
    texts.update(modes.decks(frequencies, junctions, margins, lengths, generator))
    return texts


def write_all(folder, frequencies, junctions, margins, lengths=None, generator=GENERATOR):
    """Every pump bench as FOLDER/NAME.spice; all are made before any is written."""
    return write_decks(folder, decks(frequencies, junctions, margins, lengths, generator))
