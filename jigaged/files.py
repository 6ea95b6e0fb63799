import os
from pathlib import Path


def write_text(path, text, sync=False):
    """Writes through a temporary name, so an interrupted step leaves the previous file intact.

    With sync, the text reaches the disk before the rename, so a crash of the host leaves no empty file
    under the final name.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    with open(temporary, "w") as file:
        file.write(text)
        if sync:
            file.flush()
            os.fsync(file.fileno())
    os.replace(temporary, path)
    return path
