"""The reStructuredText pieces that the study notes and generated tables share."""


def simple_table(headers, rows, caption=None, indent="   "):
    """Lines of a simple table: each column as wide as its widest cell, with rules of '='.

    With a caption the table stands under a table directive and is indented by
    indent; without one it is written at the margin.
    """
    rows = [[str(cell) for cell in row] for row in rows]
    headers = [str(cell) for cell in headers]
    if any(len(row) != len(headers) for row in rows):
        raise ValueError(f"a row of the table has other than {len(headers)} cells")
    widths = [max(len(cell) for cell in column) for column in zip(headers, *rows)]
    if caption is None:
        indent = ""
    rule = indent + "  ".join("=" * width for width in widths)

    def line(cells):
        return (indent + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths))).rstrip()

    lines = [f".. table:: {caption}", ""] if caption is not None else []
    return lines + [rule, line(headers), rule, *[line(row) for row in rows], rule]
