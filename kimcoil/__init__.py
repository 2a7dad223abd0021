"""kimcoil: RF layout primitives for IHP SG13G2 (spirals, ground shields) and the LC VCO built from them."""


class KimcoilError(Exception):
    """A clear error about an input: the message names the file, field or line at fault."""


class Joins:
    """Union-find over nodes 0 .. n - 1 (conductor pieces, crossings): join(a, b) merges their groups
    and says whether they were apart; find(k) is the label of k's group."""

    def __init__(self, n: int):
        self.parent = list(range(n))

    def find(self, k: int) -> int:
        p = self.parent
        while p[k] != k:
            p[k] = p[p[k]]
            k = p[k]
        return k

    def join(self, a: int, b: int) -> bool:
        a, b = self.find(a), self.find(b)
        if a == b:
            return False
        self.parent[a] = b
        return True


def write_text(path, text: str):
    """Write text to path whole or not at all (temporary file in the same folder, os.replace)."""
    import os
    import pathlib
    import tempfile

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(tmp, 0o666 & ~mask)  # mkstemp makes 0600; the file gets what open() would give
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path
