"""Block runs shared by the benches of one corner."""

import hashlib
import json
import os
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "block_runs"

# A bench that finds the same block runs under way waits for them, one poll a second
POLLS = 1800


def inputs_key(paths, text=""):
    """Digest of the files' lines less their SPICE comments, so two benches' netlists that differ only in
    their title lines give the same key."""
    digest = hashlib.sha256()
    for path in paths:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]
        digest.update("\n".join(lines).encode())
        digest.update(b"\0")
    digest.update(text.encode())
    return digest.hexdigest()[:32]


def running(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def shared(key, measure, log, folder=FOLDER, polls=POLLS, pause=1.0):
    """measure()'s JSON value for this key: read back if a bench has stored it, waited for while another
    bench holds the key's lock, or measured here and stored."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stored, lock = folder / f"{key}.json", folder / f"{key}.lock"
    for _ in range(polls):
        if stored.exists():
            log(f"block runs read from {stored}")
            return json.loads(stored.read_text())
        try:
            handle = os.open(lock, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
        except FileExistsError:
            # Clear a lock whose bench has died; an empty one is being written
            try:
                owner = int(lock.read_text() or 0)
            except (OSError, ValueError):
                owner = 0
            if owner and not running(owner):
                lock.unlink(missing_ok=True)
            else:
                time.sleep(pause)
            continue
        with os.fdopen(handle, "w") as stream:
            stream.write(str(os.getpid()))
        try:
            value = measure()
            partial = stored.with_suffix(".part")
            partial.write_text(json.dumps(value))
            partial.replace(stored)
            return value
        finally:
            lock.unlink(missing_ok=True)
    raise RuntimeError(f"the block runs of {key} were neither stored nor free after {polls} polls")
