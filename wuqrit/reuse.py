# Results kept by the content of what made them, for work that two runs would repeat

import ast
import fcntl
import hashlib
import json
from functools import lru_cache
from importlib.resources import files
from pathlib import Path

from . import WuqritError
from .files import replace_with


def _module_path(package, name):
    """The source file of a module of the package, named from the package down."""
    parts = name.split(".")[1:]
    folder = package.joinpath(*parts)
    if folder.is_dir():
        return folder / "__init__.py"
    return package.joinpath(*parts[:-1], parts[-1] + ".py")


def closure(root):
    """The package's modules that root imports, itself and through them, read from their sources, with
    each module's path: the code that can change what root computes."""
    package = Path(files("wuqrit"))
    found = {}
    waiting = [root]
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        path = _module_path(package, name)
        if not path.exists():
            continue
        found[name] = path
        base = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                waiting += [alias.name for alias in node.names if alias.name.startswith("wuqrit")]
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    module = ".".join(base.split(".")[:len(base.split(".")) - node.level + 1])
                    module = ".".join(filter(None, [module, node.module]))
                else:
                    module = node.module or ""
                if module.startswith("wuqrit"):
                    waiting.append(module)
                    waiting += [f"{module}.{alias.name}" for alias in node.names]
    return found


def source_digest(root="wuqrit.bench"):
    """Digest of the sources of root and every package module it imports, and of the deck templates, so
    that a changed method never reuses a result.

    A module outside that closure (the fit, for a bench) takes no part in what root computes, so a change to
    it alone keeps the results.
    """
    modules = sorted((name, str(path)) for name, path in closure(root).items())
    decks = sorted((f"decks/{path.name}", str(path)) for path in (files("wuqrit") / "decks").glob("*.sp"))
    return _digest(tuple(modules + decks))


@lru_cache(maxsize=8)
def _digest(sources):
    digest = hashlib.sha256()
    for name, path in sources:
        digest.update(name.encode() + b"\0" + Path(path).read_bytes() + b"\0")
    return digest.hexdigest()


def key(*parts, root="wuqrit.bench"):
    """Key of a result from the text of everything that made it, and the sources of root and what it imports."""
    digest = hashlib.sha256(source_digest(root).encode())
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
