"""One error type for bad input and failing tools: always names where (file:line, or cell and step)."""


class TosError(Exception):
    """A user-facing error. `where` is "file:line" or "cell/step"."""

    def __init__(self, where: str, msg: str):
        self.where = where
        self.msg = msg
        super().__init__(f"{where}: {msg}")

    def __reduce__(self):   # picklable across worker processes
        return (TosError, (self.where, self.msg))
