# Layout checks

from pathlib import Path


class CheckError(Exception):
    """An input that a check cannot read, which counts as a failure."""


def read_input(path, kind):
    """The bytes of a file that must exist and hold something."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{kind} file {path} does not exist")
    if not path.is_file():
        raise CheckError(f"{kind} file {path} is not a file")
    data = path.read_bytes()
    if not data.strip():
        raise CheckError(f"{kind} file {path} is empty")
    return data


def problems(results):
    """Every problem of every cell and group, in order."""
    return [problem for cell in results
            for problem in cell.problems + [text for group in cell.groups for text in group.problems]]
