"""Layout primitives and cells, drawn with Magic's device generators and klayout.db."""


class LayoutError(Exception):
    pass
