# Layout checks

from dataclasses import dataclass, field
from pathlib import Path


class CheckError(Exception):
    """An input that a check cannot read, which counts as a failure."""


@dataclass
class CellResult:
    """One cell's groups and the problems of the cell itself."""
    cell: str
    path: str
    groups: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and all(group.passed for group in self.groups)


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
