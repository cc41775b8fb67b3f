"""A run's cells.spice as signoff writes it: the four leaves from Magic's extraction, on their
schematics, or the core alone extracted."""

LEAVES = ["yelta_bias", "yelta_core", "yelta_divider", "yelta_testmode"]


def cells(extracted, by="Magic"):
    """cells.spice with the leaves in extracted from Magic's extraction (or the project's, by
    "the project"), the others as schematics."""
    lines = ["* The cells of bench x"]
    for leaf in LEAVES:
        if leaf in extracted:
            lines.append(f"* {leaf}, extracted by {by}")
        lines += [f".subckt {leaf} VDD VSS", f".ends {leaf}"]
    return "\n".join(lines) + "\n"


EXTRACTED = cells(LEAVES)
MERGED = cells(LEAVES, by="the project")
SCHEMATIC = cells([])
CORE_ONLY = cells(["yelta_core"])
