from padweave.layout.cells import CELLS
from padweave.layout.guard_ring import guard_ring
from padweave.layout.unit_source import unit_source

__all__ = ["CELLS", "guard_ring", "unit_source"]
