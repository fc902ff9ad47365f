import klayout.db as db


def read_back(drawn, folder):
    """Write a drawn cell to GDS in folder and read it into a fresh layout: (layout, top cell)."""
    path = folder / f"{drawn.name}.gds"
    drawn.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()
