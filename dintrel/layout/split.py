"""Instance layouts cut from a block's GDS"""

from pathlib import Path

import klayout.db as db


class SplitError(RuntimeError):
    pass


# Write each named instance cell of a block, with the cells below it, into a GDS of its own in folder
def write_instances(block_gds, names, folder):
    block_gds, folder = Path(block_gds), Path(folder)
    layout = db.Layout()
    try:
        layout.read(str(block_gds))
    except RuntimeError as error:
        raise SplitError(f"cannot read {block_gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SplitError(f"{block_gds} holds {len(tops)} top cells, not one")
    placed = {layout.cell(index).name for index in tops[0].each_child_cell()}

    written = []
    for name in names:
        if name not in placed:
            raise SplitError(f"{block_gds}: {tops[0].name} places no cell {name}")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(layout.cell(name).cell_index())
        path = folder / f"{name}.gds"
        layout.write(str(path), options)
        written.append(path)
    return written
