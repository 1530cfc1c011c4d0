# Output files
import contextlib
import os
from pathlib import Path


@contextlib.contextmanager
def replacing(path, newline=None):
    """Open a text file beside path, and rename it over path once it is whole.

    A full disk or a crash while writing leaves the old file as it was. Any
    failure names path, because a failed write on an open file carries no name.
    """
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.part")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(temporary, "w", newline=newline) as handle:
            yield handle
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(temporary, path)
    except OSError as error:
        with contextlib.suppress(OSError):
            temporary.unlink()
        raise OSError(error.errno, error.strerror or str(error), str(path)) from None
    except BaseException:
        with contextlib.suppress(OSError):
            temporary.unlink()
        raise


def write_text(path, text):
    with replacing(path) as handle:
        handle.write(text)
    return Path(path)
