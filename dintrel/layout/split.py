"""Instance layouts cut from a block's GDS"""

from pathlib import Path

import klayout.db as db

from dintrel import geometry


class SplitError(RuntimeError):
    pass


# Write each named instance cell of a block, with the cells below it, into a GDS of its own in folder
def write_instances(block_gds, names, folder):
    block_gds, folder = Path(block_gds), Path(folder)
    try:
        layout = geometry.read_layout(block_gds)
    except geometry.GeometryError as error:
        raise SplitError(str(error)) from None
    top = layout.top_cell()
    placed = {layout.cell(index).name for index in top.each_child_cell()}

    written = []
    for name in names:
        if name not in placed:
            raise SplitError(f"{block_gds}: {top.name} places no cell {name}")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(layout.cell(name).cell_index())
        path = folder / f"{name}.gds"
        layout.write(str(path), options)
        written.append(path)
    return written
