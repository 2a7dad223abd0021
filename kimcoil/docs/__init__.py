"""Report generators (doc/reports/*.rst), and what they share."""


def list_table(header, rows) -> list[str]:
    """An rST list-table with one header row, as lines (a blank line after it)."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        for c, cell in enumerate(row):
            out.append(("   * - " if c == 0 else "     - ") + str(cell))
    return out + [""]
