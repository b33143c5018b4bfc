# Results kept by the content of what made them, for work that two runs would repeat

import fcntl
import hashlib
import json
import sys
from functools import lru_cache
from importlib.resources import files
from pathlib import Path

from . import WuqritError
from .files import replace_with


def source_digest():
    """Digest of the package's modules that this process has loaded and of the deck templates, so that a
    changed method never reuses a result.

    A module that the process never loaded (the fit, in a bench) made none of its results, so a change to
    it alone keeps them.
    """
    loaded = sorted((name, str(Path(module.__file__).resolve())) for name, module in list(sys.modules.items())
                    if (name == "wuqrit" or name.startswith("wuqrit.")) and getattr(module, "__file__", None))
    decks = sorted((f"decks/{path.name}", str(path)) for path in (files("wuqrit") / "decks").glob("*.sp"))
    return _digest(tuple(loaded + decks))


@lru_cache(maxsize=8)
def _digest(sources):
    digest = hashlib.sha256()
    for name, path in sources:
        digest.update(name.encode() + b"\0" + Path(path).read_bytes() + b"\0")
    return digest.hexdigest()


def key(*parts):
    """Key of a result from the text of everything that made it, and the package's own sources."""
    digest = hashlib.sha256(source_digest().encode())
    for part in parts:
        digest.update(b"\0" + json.dumps(part, sort_keys=True).encode())
    return digest.hexdigest()


def fetch(folder, name, compute, encode=lambda value: value, decode=lambda value: value):
    """The result kept under name in folder, or compute() kept there first.

    A lock on the name holds back a second process that asks for it while the first computes it, so the
    work runs once whichever asks first. A kept file that can't be read is refused, not computed again.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            try:
                return decode(json.loads(path.read_text()))
            except (ValueError, KeyError, TypeError) as error:
                raise WuqritError(f"{path}: a kept result that can't be read ({error}); remove it") from None
        value = compute()
        replace_with(path, lambda handle: json.dump(encode(value), handle))
        return value
