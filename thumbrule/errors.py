class ThumbruleError(Exception):
    """An input or a result that the tool refuses. The command line prints it and writes nothing."""
