"""Write a view whole or not at all: a failed build leaves no half-written file."""
import os
import tempfile


def atomic_write(path, text):
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, prefix=".tmp-", suffix=os.path.basename(path))
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def atomic_layout(layout, path, cell=None):
    """Write a klayout.db.Layout (or one cell of it) via a temporary file."""
    import klayout.db as db
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    tmp = os.path.join(d, ".tmp-" + os.path.basename(path))
    try:
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        # no time stamps: the same source gives the same bytes (a release
        # regenerates byte for byte)
        opt.gds2_write_timestamps = False
        if cell is not None:
            opt.select_cell(cell.cell_index())
        layout.write(tmp, opt)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
