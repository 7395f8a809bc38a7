"""Session results keyed by the SHA-256 of the deck text."""

import json
import os
import tempfile
from pathlib import Path


class CacheError(Exception):
    pass


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise CacheError(f"cache entry {path} does not parse: {error}") from None
        if not isinstance(entry, dict) or entry.get("key") != key or not isinstance(
            entry.get("results"), dict
        ):
            raise CacheError(f"cache entry {path} does not parse: it lacks its key or results")
        return entry["results"]

    def put(self, key, results):
        self.folder.mkdir(parents=True, exist_ok=True)
        text = json.dumps({"key": key, "results": results}, sort_keys=True)
        # written beside the entry and renamed, so a reader never sees half an entry
        handle, temporary = tempfile.mkstemp(dir=self.folder, prefix=f".{key}.", suffix=".tmp")
        try:
            with os.fdopen(handle, "w") as out:
                out.write(text)
            os.replace(temporary, self.path(key))
        except BaseException:
            if os.path.exists(temporary):
                os.unlink(temporary)
            raise
        return self.path(key)
