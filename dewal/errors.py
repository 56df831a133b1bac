from pathlib import Path


class InputError(ValueError):
    """A measurement input that is missing, malformed or out of range."""

    def __init__(self, source, problem):
        self.source = Path(source)
        self.problem = problem
        super().__init__(f"{self.source}: {problem}")
