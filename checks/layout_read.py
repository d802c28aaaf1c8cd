import klayout.db as db


class Failure(Exception):
    pass


# read_cell PATH NAME: the layout read from PATH and its cell NAME
def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"cell {name} is not in {path}")
    return layout, cell
