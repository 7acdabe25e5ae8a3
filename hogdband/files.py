"""Files written whole or not at all: a generator that fails leaves no partial file."""
import os
import tempfile
from pathlib import Path


def temporary_beside(path):
    """A new, empty temporary file in path's folder (so that os.replace onto path is a
    rename), with the mode an ordinary new file gets under the umask: mkstemp makes it
    0600, which a view or a Touchstone file for users should not keep."""
    path = Path(path)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    os.close(fd)
    umask = os.umask(0)
    os.umask(umask)
    os.chmod(tmp, 0o666 & ~umask)
    return Path(tmp)


def write_atomic(path, text):
    """text into path, through a temporary file beside it renamed into place."""
    tmp = temporary_beside(path)
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
