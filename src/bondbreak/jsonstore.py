from __future__ import annotations

import fcntl
import json
import os
import tempfile
from pathlib import Path


class StoreError(ValueError):
    pass


def merge_devices(path: Path, record: dict) -> dict:
    """Write `record` to the JSON file `path`, keeping the entries of its "devices" that `record` does
    not hold. Runs of other devices may merge into the same file at once (`signoff run -j` starts one
    `lut check` a device): a lock file beside it orders them, and the file is replaced whole, so a
    reader never sees it half written. A file there that is not JSON with a "devices" table fails."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name(path.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        earlier = {}
        if path.exists():
            try:
                earlier = json.loads(path.read_text())["devices"]
            except (json.JSONDecodeError, KeyError, TypeError) as err:
                raise StoreError(f"{path} is not a record with a devices table ({err!r}); "
                                 f"remove it to start anew") from None
            if not isinstance(earlier, dict):
                raise StoreError(f"{path}: its devices entry is not a table; remove it to start anew")
        merged = dict(record)
        merged["devices"] = {**{k: v for k, v in earlier.items() if k not in record["devices"]},
                             **record["devices"]}
        fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".", suffix=".tmp")
        try:
            with os.fdopen(fd, "w") as f:
                f.write(json.dumps(merged, indent=1))
            os.replace(tmp, path)
        except BaseException:
            Path(tmp).unlink(missing_ok=True)
            raise
    return merged
