# ==============================================================================
#  __init__.py -- gm/ID tables: sweep, store and lookup
# ==============================================================================

from .table import AXES, DEVICES, MODELS, QUANTITIES, GmidError, Table, load, path_of, save
from . import capacitor
from .capacitor import CONSTRUCTIONS, CapacitorTable
