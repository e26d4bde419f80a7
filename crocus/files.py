"""Writing the files of one cell together: each to a temporary name beside its place, then all moved into place."""

import os
from pathlib import Path


class OutputError(Exception):
    pass


def _temporary(path):
    # the suffix stays last, because the GDS writer picks the format from it
    return path.with_name(f".{path.stem}.{os.getpid()}.part{path.suffix}")


def _reason(error):
    if isinstance(error, OSError):
        return error.strerror or type(error).__name__
    return str(error).split(" in Layout.write")[0]


def write_together(outputs):
    """Write outputs, a list of (path, content), where content is text or a function that writes the path it is given.

    Nothing is moved into place until every file is written; on a failure the temporary files are
    removed and an OutputError names the path. The files are moved in the order given, so the one
    that other tools look for first (the GDS) goes last.
    """
    written = []
    try:
        for path, content in outputs:
            path = Path(path)
            try:
                path.parent.mkdir(parents=True, exist_ok=True)
            except OSError as error:
                raise OutputError(f"cannot make the folder {path.parent}: {_reason(error)}") from None
            part = _temporary(path)
            try:
                if callable(content):
                    content(part)
                else:
                    part.write_text(content)
            except (OSError, RuntimeError) as error:
                # klayout reports a file that it cannot open as a RuntimeError
                part.unlink(missing_ok=True)
                raise OutputError(f"cannot write {path}: {_reason(error)}") from None
            if not part.is_file():
                raise OutputError(f"cannot write {path}: nothing was written")
            written.append((part, path))
        for part, path in written:
            try:
                os.replace(part, path)
            except OSError as error:
                raise OutputError(f"cannot write {path}: {_reason(error)}") from None
    finally:
        for part, _ in written:
            part.unlink(missing_ok=True)
