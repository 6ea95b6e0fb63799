from .. import kit, liberty
from ..files import write_text
from .arcs import CharacteriseError


def library_name(corner):
    return f"jigaged_tt_025C_1v80_{corner}"


def write_library(results, corner, path, comment):
    """One corner's Liberty from the cells' results, through a temporary name."""
    chosen = [result for (name, result_corner), result in results.items() if result_corner == corner]
    if not chosen:
        raise CharacteriseError(f"no cell was characterised at {corner}")
    header = liberty.read(kit.tt_liberty(), [])
    cells = []
    for result in chosen:
        senses = {arc.key: arc.sense for arc in result.cell.arcs}
        cells.append((result.cell.group, result.axes, result.tables, result.capacitances, senses,
                      result.constraints))
    text = liberty.library_text(library_name(corner), comment, header, cells)
    return write_text(path, text)
