# ============================================================================
# rst.py  --  reStructuredText simple tables for generated documents
# ============================================================================


def simple_table(headers, rows):
    """Lines of a simple table, each column as wide as its widest cell."""
    rows = [[str(cell) for cell in row] for row in rows]
    headers = [str(cell) for cell in headers]
    widths = [max(len(cell) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(headers), rule, *(line(row) for row in rows), rule]
