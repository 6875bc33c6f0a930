"""Project errors: each carries a one-line message naming the file and field (or tool)."""


class SomniError(Exception):
    """Base: printed as one line by the command-line front ends, never as a traceback."""


class SpecError(SomniError):
    """A malformed specification table (names the file and the field)."""


class SimError(SomniError):
    """A simulation that failed: error, non-convergence, timeout (names the deck)."""


class ToolMissing(SomniError):
    """A required program is not on PATH (names the tool)."""


def require_tool(name: str) -> str:
    """Return the path of `name` on PATH, or raise ToolMissing with a one-line message."""
    import shutil

    path = shutil.which(name)
    if path is None:
        raise ToolMissing(f"required tool '{name}' is not on PATH (see README: Tools)")
    return path
