from .. import kit, liberty
from ..files import write_text
from .arcs import CharacteriseError


def library_name(corner):
    return f"jigaged_tt_025C_1v80_{corner}"


def indexed_axes(result):
    """The result's axes as the Liberty indexes them: a three-state output's loads, simulated outside the cell,
    plus the corner's own capacitance of that output, which OpenSTA adds to the net it drives."""
    axes = {}
    for output, (slews, loads) in result.axes.items():
        own = result.capacitances[output][0] if output in result.cell.three_state else 0.0
        axes[output] = (list(slews), [load + own for load in loads])
    return axes


def write_library(results, corner, path, comment):
    """One corner's Liberty from the cells' results, through a temporary name."""
    chosen = [result for (name, result_corner), result in results.items() if result_corner == corner]
    if not chosen:
        raise CharacteriseError(f"no cell was characterised at {corner}")
    header = liberty.read(kit.tt_liberty(), [])
    cells = []
    for result in chosen:
        timings = [arc.key for arc in result.cell.arcs]
        cells.append((result.cell.group, indexed_axes(result), result.tables, result.capacitances, timings,
                      result.constraints))
    text = liberty.library_text(library_name(corner), comment, header, cells)
    return write_text(path, text)
