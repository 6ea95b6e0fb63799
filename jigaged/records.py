import functools
import hashlib
import json
import math
import re
import subprocess
from pathlib import Path

from . import kit
from .files import write_text

PACKAGE = Path(__file__).resolve().parent
DECKS = PACKAGE.parent / "decks"
_INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+\"?([^\"\s]+)\"?\s*$|^\s*\.lib\s+\"?([^\"\s]+)\"?\s+\S+\s*$",
                      re.I | re.M)


class RecordError(RuntimeError):
    pass


def digest(*parts):
    """SHA-256 of the parts, each taken with its length so that no two lists of parts run together."""
    hasher = hashlib.sha256()
    for part in parts:
        data = part if isinstance(part, bytes) else str(part).encode()
        hasher.update(f"{len(data)}:".encode())
        hasher.update(data)
    return hasher.hexdigest()


def keyed_deck(text, netlist_path):
    """A deck's text with the netlist's path left out, so that a build in any checkout finds the records; the
    netlist's own text is keyed apart."""
    path = str(Path(netlist_path).resolve())
    if path not in text:
        raise RecordError(f"the deck does not name its netlist {path}")
    return text.replace(path, "NETLIST")


@functools.lru_cache(maxsize=None)
def simulator():
    """What `ngspice -v` prints."""
    result = subprocess.run([kit.tool("ngspice"), "-v"], capture_output=True, text=True)
    if result.returncode != 0 or "ngspice" not in result.stdout:
        raise RecordError(f"ngspice -v exited with {result.returncode} and printed {result.stdout[:200]!r}")
    return result.stdout


def model_files(library):
    """The model library and every file it reaches through .include and .lib, in path order."""
    seen, waiting = set(), [Path(library).resolve()]
    while waiting:
        path = waiting.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise RecordError(f"{path}: a model file that the kit's library names is missing")
        seen.add(path)
        for match in _INCLUDE.finditer(path.read_text(errors="replace")):
            waiting.append((path.parent / (match.group(1) or match.group(2))).resolve())
    return sorted(seen)


@functools.lru_cache(maxsize=None)
def kit_digest():
    """The kit's model files and its shipped tt Liberty, as one digest."""
    files = model_files(kit.model_library()) + [kit.tt_liberty()]
    return digest(*(part for path in files for part in (path, digest(path.read_bytes()))))


def sources(*paths):
    """One digest of the texts of source files, named relative to the package's folder."""
    return digest(*(part for path in paths for part in (Path(path).name, Path(path).read_bytes())))


@functools.lru_cache(maxsize=None)
def environment():
    return digest(simulator(), kit_digest())


class Records:
    """One JSON record a key under folder, written through a temporary name and renamed."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.read = 0
        self.written = 0

    def path(self, key):
        if not re.fullmatch(r"[0-9a-f]{64}", key):
            raise RecordError(f"{key!r} is not a record key")
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        """The result of the record, or None without one; a record that does not parse is refused."""
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            record = json.loads(path.read_text(), parse_constant=_refuse)
        except (ValueError, UnicodeDecodeError) as error:
            raise RecordError(f"{path}: the record does not parse ({error}); remove it to simulate again") from None
        if not isinstance(record, dict) or record.get("key") != key or "result" not in record:
            raise RecordError(f"{path}: the record does not hold key {key} and a result; remove it to simulate again")
        self.read += 1
        return record["result"]

    def put(self, key, result, about=""):
        _check(result, key)
        write_text(self.path(key), json.dumps({"key": key, "about": about, "result": result}, allow_nan=False) + "\n",
                   sync=True)
        self.written += 1
        return result


def _refuse(name):
    raise ValueError(f"{name} is not a number a record holds")


def _check(result, key):
    values = result.values() if isinstance(result, dict) else result if isinstance(result, list) else [result]
    for value in values:
        if isinstance(value, (list, dict)):
            _check(value, key)
        elif isinstance(value, float) and not math.isfinite(value):
            raise RecordError(f"record {key}: {value} is not finite")
