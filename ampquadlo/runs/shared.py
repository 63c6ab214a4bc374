# ==============================================================================
# shared.py   one result for benches of the same signoff run that need the same
#             measurement
# ==============================================================================
#
# The model and loop benches both fit the loop model at their corner, from the same
# cells, header and code. The first to ask computes the fit while holding a lock and
# writes it beside the run's bench folders; the other waits for the lock and reads it.
# The key is a digest of everything the result is computed from, so a fault's patched
# copy, another corner or changed code computes its own.

import fcntl
import hashlib
import json
import os
import pathlib

from ampquadlo.runs import spice


def digest(env, *extra):
    """Digest of the corner, its header and cells without their comment lines, the
    project's circuits and Python sources, and any extra text."""
    h = hashlib.sha256()
    h.update(f"{env.corner}\n{env.vdd!r}\n".encode())
    # signoff heads each bench's copy of the cells with a comment naming the bench
    for path in (env.header, env.netlist):
        lines = pathlib.Path(path).read_text().splitlines()
        h.update("\n".join(line for line in lines if not line.startswith("*")).encode() + b"\0")
    sources = sorted((spice.ROOT / "circuits").glob("*.spice"))
    sources += sorted((spice.ROOT / "ampquadlo").rglob("*.py"))
    sources += sorted((spice.ROOT / "benches").glob("*.py"))
    for path in sources:
        h.update(str(pathlib.Path(path).name).encode() + b"\0")
        h.update(pathlib.Path(path).read_bytes() + b"\0")
    for text in extra:
        h.update(str(text).encode() + b"\0")
    return h.hexdigest()


def _plain(value):
    """numpy's scalars and arrays as JSON's numbers and lists."""
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} cannot be stored")


def once(folder, name, key, compute):
    """compute()'s JSON result, computed by the first caller with this key and read by
    the rest. Returns (result, computed here). A stored result of another key (an earlier
    run in the same folder) is computed again and replaced; one that cannot be read is an
    error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            try:
                stored = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise ValueError(f"{path} cannot be read: {error}") from None
            if not isinstance(stored, dict) or "key" not in stored or "result" not in stored:
                raise ValueError(f"{path} holds no key and result")
            if stored["key"] == key:
                return stored["result"], False
        # the computing caller gets the stored form too, so that both read the same values
        text = json.dumps({"key": key, "result": compute()}, default=_plain)
        temporary = path.with_suffix(".part")
        temporary.write_text(text + "\n")
        os.replace(temporary, path)
        return json.loads(text)["result"], True
