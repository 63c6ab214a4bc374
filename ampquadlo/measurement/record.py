# ==============================================================================
# record.py   generated per-corner records tied to a digest
# ==============================================================================

import json
import pathlib


def load(path, key, digest, source, remedy):
    """A generated record's table, which must hold corners and have been made from the
    present source (its digest under key)."""
    path = pathlib.Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path} does not exist; run {remedy}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    if not isinstance(table, dict) or not isinstance(table.get("corners"), dict):
        raise ValueError(f"{path} holds no corners")
    if table.get(key) != digest:
        raise ValueError(f"{path} was generated from {source}; run {remedy} again")
    return table


def corner(table, path, name, remedy):
    """One corner's entry of a loaded record."""
    entry = table["corners"].get(name)
    if not isinstance(entry, dict):
        raise ValueError(f"{path} holds no corner {name!r} (it holds "
                         f"{', '.join(sorted(table['corners']))}); run {remedy}")
    return entry


def write(path, generated_by, key, digest, corners, **fields):
    """The record with new corners merged into those it holds for the same digest."""
    path = pathlib.Path(path)
    held = {}
    if path.is_file():
        table = json.loads(path.read_text())
        if table.get(key) == digest:
            held = table.get("corners", {})
    table = {"generated_by": generated_by, **fields, key: digest,
             "corners": dict(sorted({**held, **corners}.items()))}
    path.write_text(json.dumps(table, indent=1) + "\n")
    return table
