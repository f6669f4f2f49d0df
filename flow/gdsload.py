"""Read a block GDS and find its top cell, for the KLayout Python checks (ringcheck, conncheck)."""
import klayout.db as db


def load_top(gds, top, tag, variant):
    """-> (layout, cell), or None after printing '<TAG> <variant>: FAIL ...' (bad input)."""
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa
        print(f"{tag} {variant}: FAIL cannot read {gds}: {e}")
        return None
    cell = ly.cell(top)
    if cell is None:
        print(f"{tag} {variant}: FAIL no top cell {top}")
        return None
    return ly, cell
