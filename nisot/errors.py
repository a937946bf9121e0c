class NisotError(Exception):
    """An input the tool cannot use: a missing file, a garbled table or a design outside the tables."""
