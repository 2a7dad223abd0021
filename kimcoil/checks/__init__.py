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


SHOW = 20  # findings a check prints in full; past them it counts the rest


def failed(who, cell, findings, what):
    """The lines of a failed check: a head line counting the findings (what: the singular noun),
    then each of the first SHOW, then a count of the rest."""
    lines = [f"{who}: {cell}: FAIL: {len(findings)} {what}{'s' if len(findings) != 1 else ''}"]
    lines += [f"{who}: {cell}: {f}" for f in findings[:SHOW]]
    if len(findings) > SHOW:
        lines.append(f"{who}: {cell}: ... and {len(findings) - SHOW} more {what}s")
    return lines


def gds_main(argv, module, check):
    """The command line CELL.gds of a check: check(gds) -> (exit code, lines); the lines go to stderr
    when the check can't judge (2), else to stdout."""
    import sys

    if len(argv) != 1:
        print(f"usage: python -m {module} build/gds/CELL.gds", file=sys.stderr)
        return 2
    code, lines = check(argv[0])
    print("\n".join(lines), file=sys.stdout if code != 2 else sys.stderr)
    return code
