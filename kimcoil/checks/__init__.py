"""kimcoil's own layout checks, run by `make check-layout` on every built cell (architecture sec. 7)."""


def top_cell(gds, error):
    """(layout, top cell) of GDS file gds for a check; error(message) is raised when the file can't
    be judged: missing, unreadable, no top cell, or several none named as the file."""
    from pathlib import Path

    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise error(f"{gds}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise error(f"{gds}: not a readable GDS: {str(err).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise error(f"{gds}: no top cell")
    if len(tops) > 1:
        named = [c for c in tops if c.name == gds.stem]
        if not named:
            raise error(f"{gds}: {len(tops)} top cells ({', '.join(sorted(c.name for c in tops))}), none "
                        f"named {gds.stem}: can't tell which cell to judge")
        tops = named
    return layout, tops[0]
