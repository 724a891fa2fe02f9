"""Folders that the views are written into."""

import contextlib
from pathlib import Path


class FolderError(ValueError):
    pass


def output_folder(path):
    """The folder, made with its parents where missing."""
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except FileExistsError:
        raise FolderError(f"output folder {path} is a file") from None
    except NotADirectoryError:
        raise FolderError(f"output folder {path} lies under a file") from None
    except OSError as error:
        raise FolderError(f"cannot make output folder {path}: {error.strerror}") from None
    return path


@contextlib.contextmanager
def writing(path):
    """Refuse a file that can't be written with its name. KLayout's writer raises RuntimeError
    where Python raises OSError."""
    try:
        yield path
    except OSError as error:
        raise FolderError(f"cannot write {path}: {error.strerror}") from None
    except RuntimeError as error:
        raise FolderError(f"cannot write {path}: {error}") from None
