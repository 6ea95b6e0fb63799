from .arcs import Arc, Cell, CharacteriseError, arc_id, capacitance_id, read_cell
from .combinational import check, entry, render, run_jobs, simulate, tables
from .flow import Result, build
from .grid import bilinear, grid_ids, misses, on_axes
from .write import library_name, write_library
