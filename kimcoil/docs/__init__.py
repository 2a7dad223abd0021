"""Report generators (doc/reports/*.rst), and what they share."""


def list_table(header, rows) -> list[str]:
    """An rST list-table with one header row, as lines (a blank line after it)."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        for c, cell in enumerate(row):
            out.append(("   * - " if c == 0 else "     - ") + str(cell))
    return out + [""]


def write_report(out_rst, text: str, error=None) -> str:
    """Write a report's text whole or not at all (kimcoil.write_text); an OSError becomes `error`
    (default KimcoilError) naming the file. Returns the text."""
    from .. import KimcoilError, write_text

    try:
        write_text(out_rst, text)
    except OSError as err:
        raise (error or KimcoilError)(f"{out_rst}: cannot write the report: {err}") from None
    return text


def ngspice_version() -> str:
    """'ngspice-NN' as `ngspice -v` prints it; a failed run or no version line is a KimcoilError."""
    import subprocess

    from .. import KimcoilError

    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as e:
        raise KimcoilError(f"ngspice -v: {e}") from None
    for line in out.splitlines():
        if "ngspice-" in line:
            return line.strip(" *").split(":")[0].strip()
    raise KimcoilError(f"ngspice -v printed no version line: {out[:200]!r}")


def post_figures(path, names, error):
    """{figure: value} of a post script's output file path (lines "name = number"), the figures
    `names`, each finite; an unreadable file, an unread line, a missing or non-finite figure is
    error(message) naming the file."""
    import math
    import re

    try:
        text = path.read_text()
    except OSError as e:
        raise error(f"{path}: the post script's output: {e}") from None
    figs = {}
    for line in text.splitlines():
        m = re.fullmatch(r"(\w+) = ([-+0-9.eE]+|nan|inf)", line.strip())
        if not m:
            raise error(f"{path}: cannot read {line!r}")
        figs[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in figs]
    if missing:
        raise error(f"{path}: no figure {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(figs[n])]
    if bad:
        raise error(f"{path}: figure {', '.join(bad)} is not a number")
    return {n: figs[n] for n in names}
